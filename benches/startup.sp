* Start-up of the whole LNA from a supply ramp of ramp_us
.include spice/lna.spice

vsupply vdd 0 pwl(0 0 {ramp_us*1u} {vdd})

.include benches/idle_tester.inc

vport rfin_src 0 0
rsource rfin_src rfin 50
xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna
cmixer_p outp 0 150f
cmixer_n outn 0 150f

* 20 us past the end of the ramp, from zero volts everywhere
.tran 10n {ramp_us*1u + 20u} 0 10n uic

.control
save vdd vsupply#branch
run
let isupply = -i(vsupply)
wrdata startup.txt vdd isupply

* headroom once started, from the devices' state at the end of the run
let hr_cg = @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[vdss]
let hr_cs = @n.xlna.xcore.xcs.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcs.xm1.nsg13_lv_nmos[vdss]
let hr_cascode = @n.xlna.xcore.xcs.xm3.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcs.xm3.nsg13_lv_nmos[vdss]
let hr_follower = @n.xlna.xcore.xbuf.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xbuf.xm1.nsg13_lv_nmos[vdss]
let hr_tail = @n.xlna.xcore.xbuf.xm5.nsg13_lv_nmos[vds] - @n.xlna.xcore.xbuf.xm5.nsg13_lv_nmos[vdss]
print hr_cg hr_cs hr_cascode hr_follower hr_tail
.endc
.end
