* Noise cancellation: the CG devices' noise referred to the input through the
* whole differential path and through the CG path alone, in the unchanged circuit
.include spice/lna.spice

vsupply vdd 0 {vdd}
vsource source 0 dc 0 ac 1
* The source resistor is kept noiseless and its noise at 290 K is added in
* closed form, because ngspice adds a resistor's temp parameter to 27 C.
rsource source rfin 50 noisy=0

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
op
let hr_cg = @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[vdss]
let hr_cs = @n.xlna.xcore.xcs.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcs.xm1.nsg13_lv_nmos[vdss]
let hr_cascode = @n.xlna.xcore.xcs.xm3.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcs.xm3.nsg13_lv_nmos[vdss]
let hr_follower = @n.xlna.xcore.xbuf.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xbuf.xm1.nsg13_lv_nmos[vdss]
let hr_tail = @n.xlna.xcore.xbuf.xm5.nsg13_lv_nmos[vds] - @n.xlna.xcore.xbuf.xm5.nsg13_lv_nmos[vdss]
print hr_cg hr_cs hr_cascode hr_follower hr_tail

ac lin 1 3.5e9 3.5e9
let full_sq = mag(v(outp) - v(outn))^2
let cg_sq = mag(v(xlna.xcore.cg_out))^2

* whole differential path
noise v(outp,outn) vsource lin 1 3.5e9 3.5e9 1
let gain_sq = ac1.full_sq
print all > noise_full.txt

* CG path alone, the same generators seen at cg_out
noise v(xlna.xcore.cg_out) vsource lin 1 3.5e9 3.5e9 1
let gain_sq = ac1.cg_sq
print all > noise_cg_path.txt
.endc
.end
