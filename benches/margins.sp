* Follower loop range and cascode drain-source voltage from net voltages at the operating point
.include spice/lna.spice
.include benches/klu.inc

vsupply vdd 0 {vdd}
rsource rfin 0 50

.include benches/idle_tester.inc

xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna
cmixer_p outp 0 150f
cmixer_n outn 0 150f

* The extracted core names the cascode's inner nets xcs_mid and xcs_cas_gate,
* the schematic xcs.mid and xcs.cas_gate. Both spellings are saved, ngspice
* drops the one that does not exist, and the post step takes whichever is there.
.control
save vdd xlna.vb_fol xlna.xcore.cs_out
save xlna.xcore.xcs_mid xlna.xcore.xcs_cas_gate xlna.xcore.xcs.mid xlna.xcore.xcs.cas_gate
op
set filetype=ascii
write margins_op.raw
.endc
.end
