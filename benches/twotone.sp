* Two-tone intermodulation: 3.50 and 3.52 GHz at -30 dBm each from 50 ohm
.include spice/lna.spice
.include benches/klu.inc

vsupply vdd 0 {vdd}
* 20 mV open-circuit peak into 50 ohm is -30 dBm available per tone
vtone_low tone_mid 0 dc 0 sin(0 20m 3.50e9)
vtone_high source tone_mid dc 0 sin(0 20m 3.52e9)
rsource source rfin 50

.include benches/idle_tester.inc

xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna
cmixer_p outp 0 150f
cmixer_n outn 0 150f

.control
save outp outn

* 10 ns to settle, then the 50 ns coherent window read by the post step
tran 5p 60n 0 5p
linearize outp outn
wrdata twotone.txt outp outn
.endc
.end
