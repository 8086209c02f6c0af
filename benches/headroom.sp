* Headroom of every stacked core device: Vds - Vdsat at the operating point
.include spice/lna.spice

vsupply vdd 0 {vdd}
rsource rfin 0 50

.include benches/idle_tester.inc

xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna
cmixer_p outp 0 150f
cmixer_n outn 0 150f

* Parallel units share their terminals, so unit 1 of each device stands for
* all of them up to its own threshold mismatch (a few mV of Vdsat).
.control
op
let hr_cg = @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[vdss]
let hr_cs = @n.xlna.xcore.xcs.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcs.xm1.nsg13_lv_nmos[vdss]
let hr_cascode = @n.xlna.xcore.xcs.xm3.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcs.xm3.nsg13_lv_nmos[vdss]
let hr_follower_p = @n.xlna.xcore.xbuf.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xbuf.xm1.nsg13_lv_nmos[vdss]
let hr_follower_n = @n.xlna.xcore.xbuf.xm3.nsg13_lv_nmos[vds] - @n.xlna.xcore.xbuf.xm3.nsg13_lv_nmos[vdss]
let hr_tail_p = @n.xlna.xcore.xbuf.xm5.nsg13_lv_nmos[vds] - @n.xlna.xcore.xbuf.xm5.nsg13_lv_nmos[vdss]
let hr_tail_n = @n.xlna.xcore.xbuf.xm6.nsg13_lv_nmos[vds] - @n.xlna.xcore.xbuf.xm6.nsg13_lv_nmos[vdss]
let hr = vector(7)
let hr[0] = hr_cg
let hr[1] = hr_cs
let hr[2] = hr_cascode
let hr[3] = hr_follower_p
let hr[4] = hr_follower_n
let hr[5] = hr_tail_p
let hr[6] = hr_tail_n
let hr_min = vecmin(hr)
print hr_cg hr_cs hr_cascode hr_follower_p hr_follower_n hr_tail_p hr_tail_n hr_min

* follower loop range, the tail replica's Vds against the tails', and the
* cascode's Vds and Vdsat beside the margins bench's net figure
let fol_loop_range = v(vdd) - v(xlna.vb_fol)
let tail_replica_vds_error = v(xlna.xbias.dt) - v(xlna.xbias.nt) - v(outp) + v(xlna.xcore.xbuf.tail_p)
let cascode_vds = @n.xlna.xcore.xcs.xm3.nsg13_lv_nmos[vds]
let cascode_vdsat = @n.xlna.xcore.xcs.xm3.nsg13_lv_nmos[vdss]
print fol_loop_range tail_replica_vds_error cascode_vds cascode_vdsat

* stage currents for the route table: the CG current leaves through the rfin
* route, and the CS and follower devices are 40 and 10 equal units each
let i_cg = abs(@r.xlna.r_route_rfin[i])
let i_cs = 40*@n.xlna.xcore.xcs.xm1.nsg13_lv_nmos[ids]
let i_follower = 10*@n.xlna.xcore.xbuf.xm1.nsg13_lv_nmos[ids]
let i_core = abs(@r.xlna.r_route_vdd[i])
print i_cg i_cs i_follower i_core
.endc
.end
