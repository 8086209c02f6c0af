* Noise cancellation: the CG channel noise referred to the input through the
* whole differential path and through the CG path alone, in the unchanged circuit
.include spice/lna.spice
.include benches/klu.inc

vsupply vdd 0 {vdd}

.include benches/idle_tester.inc

xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna
cmixer_p outp 0 150f
cmixer_n outn 0 150f

* Every CG finger has its drain on cg_out and its source on the core's rfin
* (behind the route from the pin), so their channel noise is one current
* between those two nets, whatever its size.
* Port 1 is the 50 ohm source. Port 2 injects that current, and ports 3 and
* 4 only probe the differential output and cg_out. The three are 1 Mohm
* behind 1 uF, so they neither load the nodes nor move the bias.
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
cinject xlna.xcore.cg_out inject 1u
vport2 inject xlna.rfin_core dc 0 ac 0 portnum 2 z0 1meg
cprobe_out outp probe_out 1u
vport3 probe_out outn dc 0 ac 0 portnum 3 z0 1meg
cprobe_cg xlna.xcore.cg_out probe_cg 1u
vport4 probe_cg 0 dc 0 ac 0 portnum 4 z0 1meg

.control
sp lin 1 3.5e9 3.5e9

* Input-referred, the channel noise is the injected current's transfer to
* an output over the source's transfer to the same output. The port
* impedances cancel in the ratio of the two.
let through_output = mag(s_3_2/s_3_1)^2
let through_cg_out = mag(s_4_2/s_4_1)^2
let cg_noise_ratio_pct = 100*through_output/through_cg_out
print cg_noise_ratio_pct
.endc
.end
