* Detector and test bus alone, with mismatch: a known output amplitude read back as a gain
.include spice/lna.spice

.param precharge=0

vsupply vdd 0 {vdd}

* The LNA's outputs as the detector sees them: 0.41 V common mode, 50 mV
* differential peak from 1.1 us on, through the followers' 60 ohm, 150 fF a side.
* At -30 dBm into a matched port (10 mV) that is a gain of 13.98 dB.
vcommon common 0 0.41
vswing_p common swing_p dc 0 sin(0 25m 3.5e9 1.1u)
vswing_n swing_n common dc 0 sin(0 25m 3.5e9 1.1u)
rfollower_p swing_p outp 60
rfollower_n swing_n outn 60
cmixer_p outp 0 150f
cmixer_n outn 0 150f

* ib_det from the real bias cell; its other outputs are loaded by their own
* filters. The CG stage is absent, so its 20 kohm sense goes to vdd as the idle
* CG drain would. The servo then drives vb_cg to its top, which nothing here uses.
rcg_sense vdd cg_dc 20k
xbias vdd 0 vb_cg vb_cs vb_cas vb_tail vb_fol ib_det mon_bias cg_dc lna_bias
xdet vdd 0 outp outn ib_det det_out rep_out lna_detector
xbus vdd 0 ten tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 rep_out det_out 0 0 0 mon_bias atb lna_testbus

* tester: replica and detector with the tone off, then with it on, each in a
* 500 ns slot read 450 ns after its select rises, atb precharged to
* {precharge} volts in each dead cycle
vtsel0 tsel0_drive 0 pwl(0 0 110n 0 111n {vdd} 590n {vdd} 591n 0 1110n 0 1111n {vdd} 1590n {vdd} 1591n 0)
vtsel1 tsel1_drive 0 pwl(0 0 610n 0 611n {vdd} 1090n {vdd} 1091n 0 1610n 0 1611n {vdd} 2090n {vdd} 2091n 0)
vten ten_drive 0 pwl(0 0 100n 0 101n {vdd} 2095n {vdd} 2096n 0)
vtester_low tester_low 0 0
rtsel0 tsel0_drive tsel0 1k
rtsel1 tsel1_drive tsel1 1k
rtsel2 tester_low tsel2 1k
rtsel3 tester_low tsel3 1k
rtsel4 tester_low tsel4 1k
rtsel5 tester_low tsel5 1k
rten ten_drive ten 1k
catb atb 0 2p
vprecharge_on precharge_on 0 pwl(0 0 102n 0 103n 1 108n 1 109n 0 602n 0 603n 1 608n 1 609n 0 1102n 0 1103n 1 1108n 1 1109n 0 1602n 0 1603n 1 1608n 1 1609n 0)
vprecharge_level precharge_level 0 {precharge}
sprecharge atb precharge_level precharge_on 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
btemp die_temp 0 v=temper

.option method=trap
.tran 1n 2.1u 0 1n

.control
save vdd atb die_temp
run
meas tran atb_replica_off find v(atb) at=560n
meas tran atb_detector_off find v(atb) at=1060n
meas tran atb_replica_on find v(atb) at=1560n
meas tran atb_detector_on find v(atb) at=2060n
meas tran vdd_read find v(vdd) at=1560n
meas tran temp_read find v(die_temp) at=1560n
let source_dbm = -30
let gain_db = 20*log10(50/10)
let offset_mv = 1000*(atb_replica_off - atb_detector_off)
let signal_mv = 1000*(atb_replica_on - atb_detector_on) - offset_mv
print source_dbm
print gain_db
print offset_mv
print signal_mv
.endc
.end
