* Two-tone intermodulation: 3.50 and 3.52 GHz at -30 dBm each from 50 ohm
.include spice/lna.spice

vsupply vdd 0 {vdd}
* 20 mV open-circuit peak into 50 ohm is -30 dBm available per tone
vtone_low tone_mid 0 dc 0 sin(0 20m 3.50e9)
vtone_high source tone_mid dc 0 sin(0 20m 3.52e9)
rsource source rfin 50

* tester pins held low through the tester's source resistance
vtest_low tester_low 0 0
rten tester_low ten 1k
rtsel0 tester_low tsel0 1k
rtsel1 tester_low tsel1 1k
rtsel2 tester_low tsel2 1k
rtsel3 tester_low tsel3 1k
rtsel4 tester_low tsel4 1k
rtsel5 tester_low tsel5 1k
catb atb 0 2p

xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna
cmixer_p outp 0 150f
cmixer_n outn 0 150f

.control
save outp outn
op
let hr_cg = @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[vdss]
let hr_cs = @n.xlna.xcore.xcs.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcs.xm1.nsg13_lv_nmos[vdss]
let hr_cascode = @n.xlna.xcore.xcs.xm3.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcs.xm3.nsg13_lv_nmos[vdss]
let hr_follower = @n.xlna.xcore.xbuf.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xbuf.xm1.nsg13_lv_nmos[vdss]
let hr_tail = @n.xlna.xcore.xbuf.xm5.nsg13_lv_nmos[vds] - @n.xlna.xcore.xbuf.xm5.nsg13_lv_nmos[vdss]
print hr_cg hr_cs hr_cascode hr_follower hr_tail

* 10 ns to settle, then the 50 ns coherent window read by the post step
tran 5p 60n 0 5p
linearize outp outn
wrdata twotone.txt outp outn
.endc
.end
