* Input coil model alone: Q over the band
.include spice/input_coil.spice

iprobe 0 node dc 0 ac 1
xcoil node 0 input_coil

.control
* Q = Im(Z)/Re(Z) with a 1 A probe, 100 MHz steps from 2.4 to 4.5 GHz
ac lin 22 2.4e9 4.5e9
let q = imag(v(node))/real(v(node))
let q_2g4 = q[0]
let q_3g5 = q[11]
let q_4g5 = q[21]
let q_min = vecmin(q)
print q_2g4 q_3g5 q_4g5 q_min
.endc
.end
