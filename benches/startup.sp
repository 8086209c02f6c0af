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

* 20 us past the end of the ramp, from zero volts everywhere. Steps of up to
* 0.05% of a slow ramp read the same start-up at typical as 10 ns steps, in half
* the time.
.tran 10n {ramp_us*1u + 20u} 0 {max(10n, ramp_us*0.5n)} uic

.control
save vdd vsupply#branch
run
let isupply = -i(vsupply)
wrdata startup.txt vdd isupply
.endc
.end
