* Start-up of the whole LNA from a supply ramp of ramp_us
.include spice/lna.spice
.include benches/klu.inc

vsupply vdd 0 pwl(0 0 {ramp_us*1u} {vdd})

.include benches/idle_tester.inc

vport rfin_src 0 0
rsource rfin_src rfin 50
xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna
cmixer_p outp 0 150f
cmixer_n outn 0 150f

* 12 us past the end of the ramp, from zero volts everywhere, which leaves more
* than 5 us of settled record at every corner, and puts the end of the record
* past the row's 10 us, so a stage that never starts fails it. Steps of up to 0.1% of a slow
* ramp read the same start-up at slow_hot as steps of 0.05%, within 1 ns.
.tran 10n {ramp_us*1u + 12u} 0 {max(10n, ramp_us*1n)} uic

* The extracted core names the tail nets xbuf_tail_p and xbuf_tail_n, the
* schematic xbuf.tail_p and xbuf.tail_n. Both spellings are saved, ngspice
* drops the one that does not exist, and the post step takes whichever is there.
.control
save vdd vsupply#branch xlna.xcore.cg_out xlna.xcore.cs_out
save xlna.xcore.xbuf_tail_p xlna.xcore.xbuf_tail_n xlna.xcore.xbuf.tail_p xlna.xcore.xbuf.tail_n
save xlna.vb_cg xlna.vb_cs xlna.vb_cas xlna.vb_tail xlna.vb_fol
run
set filetype=ascii
write startup.raw
.endc
.end
