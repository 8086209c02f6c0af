* Input coil, lumped: shunt L from rfin to ground, off the drawn core
* Series and parallel loss each give Q = 20 at 3.5 GHz, so the total Q stays
* between 9.3 and 10 from 2.4 to 4.5 GHz (a fixed series R alone gives 6.9 at 2.4 GHz).
.subckt input_coil rfin vss
.param lin=2.5n qeach=20 w0={2*3.14159265*3.5e9}
L1 rfin loss {lin}
Rseries loss vss {w0*lin/qeach}
Rparallel rfin vss {qeach*w0*lin}
.ends input_coil
