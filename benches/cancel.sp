* Noise cancellation: the CG devices' noise referred to the input through the
* whole differential path and through the CG path alone, in the unchanged circuit
.include spice/lna.spice

* straight to gmin stepping, which the bias loops need anyway
.option noopiter

vsupply vdd 0 {vdd}
vsource source 0 dc 0 ac 1
* The source resistor is kept noiseless and its noise at 290 K is added in
* closed form, because ngspice adds a resistor's temp parameter to 27 C.
rsource source rfin 50 noisy=0

.include benches/idle_tester.inc

xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna
cmixer_p outp 0 150f
cmixer_n outn 0 150f

.control

* Each run's gain from the source is its output noise over its input-referred
* noise, which saves an AC run (and its operating point) on the extracted core.

* whole differential path
noise v(outp,outn) vsource lin 1 3.5e9 3.5e9 1
let gain_sq = (onoise_spectrum/inoise_spectrum)^2
print all > noise_full.txt

* CG path alone, the same generators seen at cg_out
noise v(xlna.xcore.cg_out) vsource lin 1 3.5e9 3.5e9 1
let gain_sq = (onoise_spectrum/inoise_spectrum)^2
print all > noise_cg_path.txt
.endc
.end
