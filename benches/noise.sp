* LNA noise figure from .noise, and each block's share of the output noise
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

* With the source resistor noiseless, the input-referred noise is the
* circuit's own, so F = 1 + inoise^2 / (4 k T0 Rs), 100 MHz steps over the band.
let source_density = 4*1.380649e-23*290*50
noise v(outp,outn) vsource lin 22 2.4e9 4.5e9
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/const.source_density)
let nf_max_db = vecmax(nf)
let nf_min_db = vecmin(nf)
let nf_3g5_db = nf[11]
print nf_max_db nf_min_db nf_3g5_db
wrdata noise_curve.txt nf

* every generator at 3.5 GHz, grouped by block in the post step; the source's
* own noise at the output is its density times the gain, onoise over inoise
noise v(outp,outn) vsource lin 1 3.5e9 3.5e9 1
let onoise_source = sqrt(const.source_density)*onoise_spectrum/inoise_spectrum
print all > noise_contributions.txt
.endc
.end
