* Whole LNA in transient: -30 dBm at 3.5 GHz, test bus stepped through every source
.include spice/lna.spice
.include benches/klu.inc

.param precharge=0

vsupply vdd 0 {vdd}

* tone of -30 dBm available (20 mV open-circuit peak) from 3.8 us on
vtone source 0 dc 0 sin(0 20m 3.5e9 3.8u)
rsource source rfin 50

xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna
cmixer_p outp 0 150f
cmixer_n outn 0 150f

* Tester: ten and tsel through 1 kohm with 1 ns edges. It starts with ten low
* and every tsel high. With the tone off it reads every source in a 500 ns
* slot (1 us for the CG monitor, whose bus load the CG servo takes that long
* to recover from), atb precharged to {precharge} volts in the dead cycle and the read
* taken 450 ns after the select rises. Then it reads the replica and the
* detector as a pair in 100 ns slots, each precharged to its own settled
* reading and read 79 ns after its select rises, once with the tone off and
* once with it on. The short pairs keep the tone, and with it the extracted
* core's small time steps, to the last 200 ns.
vtsel0 tsel0_drive 0 pwl(0n {vdd} 90n {vdd} 91n 0 110n 0 111n {vdd} 590n {vdd} 591n 0 3610n 0 3611n {vdd} 3690n {vdd} 3691n 0 3810n 0 3811n {vdd} 3890n {vdd} 3891n 0)
vtsel1 tsel1_drive 0 pwl(0n {vdd} 90n {vdd} 91n 0 610n 0 611n {vdd} 1090n {vdd} 1091n 0 3710n 0 3711n {vdd} 3790n {vdd} 3791n 0 3910n 0 3911n {vdd} 3990n {vdd} 3991n 0)
vtsel2 tsel2_drive 0 pwl(0n {vdd} 90n {vdd} 91n 0 1110n 0 1111n {vdd} 2090n {vdd} 2091n 0)
vtsel3 tsel3_drive 0 pwl(0n {vdd} 90n {vdd} 91n 0 2110n 0 2111n {vdd} 2590n {vdd} 2591n 0)
vtsel4 tsel4_drive 0 pwl(0n {vdd} 90n {vdd} 91n 0 2610n 0 2611n {vdd} 3090n {vdd} 3091n 0)
vtsel5 tsel5_drive 0 pwl(0n {vdd} 90n {vdd} 91n 0 3110n 0 3111n {vdd} 3590n {vdd} 3591n 0)
vten ten_drive 0 pwl(0 0 100n 0 101n {vdd} 3995n {vdd} 3996n 0)
rtsel0 tsel0_drive tsel0 1k
rtsel1 tsel1_drive tsel1 1k
rtsel2 tsel2_drive tsel2 1k
rtsel3 tsel3_drive tsel3 1k
rtsel4 tsel4_drive tsel4 1k
rtsel5 tsel5_drive tsel5 1k
rten ten_drive ten 1k

* tester's 2 pF on atb
catb atb 0 2p
vprecharge_on precharge_on 0 pwl(0n 0 102n 0 103n 1 108n 1 109n 0 602n 0 603n 1 608n 1 609n 0 1102n 0 1103n 1 1108n 1 1109n 0 2102n 0 2103n 1 2108n 1 2109n 0 2602n 0 2603n 1 2608n 1 2609n 0 3102n 0 3103n 1 3108n 1 3109n 0)
vprecharge_level precharge_level 0 {precharge}
sprecharge atb precharge_level precharge_on 0 tester_switch
vsample_rep sample_rep 0 pwl(0 0 565n 0 566n 1 585n 1 586n 0)
vsample_det sample_det 0 pwl(0 0 1065n 0 1066n 1 1085n 1 1086n 0)
vprecharge_rep precharge_rep 0 pwl(0 0 3602n 0 3603n 1 3608n 1 3609n 0 3802n 0 3803n 1 3808n 1 3809n 0)
vprecharge_det precharge_det 0 pwl(0 0 3702n 0 3703n 1 3708n 1 3709n 0 3902n 0 3903n 1 3908n 1 3909n 0)
.include benches/tester_hold.inc
.model tester_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* references for the gain over one 70 ns window, 245 periods
bref_sin ref_sin 0 v=sin(2*3.14159265*3.5e9*(time - 3.8u))
bref_cos ref_cos 0 v=cos(2*3.14159265*3.5e9*(time - 3.8u))
bout_sin out_sin 0 v=(v(outp) - v(outn))*v(ref_sin)
bout_cos out_cos 0 v=(v(outp) - v(outn))*v(ref_cos)
bin_sin in_sin 0 v=v(rfin)*v(ref_sin)
bin_cos in_cos 0 v=v(rfin)*v(ref_cos)
btemp die_temp 0 v=temper

* Trapezoidal integration keeps the tone's amplitude, where gear damps it by
* about 0.1 dB at this step and the detector's square law doubles that.
.option method=trap
.tran 1n 4.0u 0 1n

.control
save vdd atb vsupply#branch out_sin out_cos in_sin in_cos die_temp
run

* bus held by nothing while ten is low, every tsel high
meas tran atb_ten_low find v(atb) at=85n

* tone off, settled reads
meas tran atb_replica_settled find v(atb) at=560n
meas tran atb_detector_settled find v(atb) at=1060n
meas tran atb_cg_monitor find v(atb) at=2060n
meas tran atb_cs_monitor find v(atb) at=2560n
meas tran atb_buffer_monitor find v(atb) at=3060n
meas tran atb_bias_monitor find v(atb) at=3560n

* the pair with the tone off and on
meas tran atb_replica_off find v(atb) at=3690n
meas tran atb_detector_off find v(atb) at=3790n
meas tran atb_replica_on find v(atb) at=3890n
meas tran atb_detector_on find v(atb) at=3990n

meas tran out_s integ v(out_sin) from=3920n to=3990n
meas tran out_c integ v(out_cos) from=3920n to=3990n
meas tran in_s integ v(in_sin) from=3920n to=3990n
meas tran in_c integ v(in_cos) from=3920n to=3990n
let gain_db = 20*log10(sqrt(out_s^2 + out_c^2)/sqrt(in_s^2 + in_c^2))
let port_mv = 1000*sqrt(in_s^2 + in_c^2)*2/70e-9
let source_dbm = -30
meas tran supply_a avg i(vsupply) from=3911n to=3990n
meas tran vdd_read find v(vdd) at=3890n
meas tran temp_read find v(die_temp) at=3890n
let power_mw = -1000*supply_a*vdd_read
print gain_db
print port_mv
print source_dbm
print power_mw
.endc
.end
