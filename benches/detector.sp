* Detector and test bus alone, with mismatch: a known output amplitude read back as a gain
.include spice/lna.spice
.include benches/klu.inc

.param precharge=0
.param swing_mv=25
.csparam swing_mv={swing_mv}

vsupply vdd 0 {vdd}

* The LNA's outputs as the detector sees them: 0.41 V common mode, 50 mV
* differential peak (swing_mv a side) from 1.3 us on, through the followers'
* 60 ohm, 150 fF a side. At -30 dBm into a matched port (10 mV) that is a gain
* of 13.98 dB.
vcommon common 0 0.41
vswing_p common swing_p dc 0 sin(0 {swing_mv*1m} 3.5e9 1.3u)
vswing_n swing_n common dc 0 sin(0 {swing_mv*1m} 3.5e9 1.3u)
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

* tester, driving the selects straight through 1 kohm (the function bench
* steps them by the test sequencer): replica and detector settled with the
* tone off (500 ns slots, atb precharged to {precharge} volts, read 450 ns
* after the select rises), then the pair with the tone off and on (100 ns
* slots, each precharged to its own settled reading, read after 79 ns)
vtsel0 tsel0_drive 0 pwl(0 0 110n 0 111n {vdd} 590n {vdd} 591n 0 1110n 0 1111n {vdd} 1190n {vdd} 1191n 0 1310n 0 1311n {vdd} 1390n {vdd} 1391n 0)
vtsel1 tsel1_drive 0 pwl(0 0 610n 0 611n {vdd} 1090n {vdd} 1091n 0 1210n 0 1211n {vdd} 1290n {vdd} 1291n 0 1410n 0 1411n {vdd} 1490n {vdd} 1491n 0)
vten ten_drive 0 pwl(0 0 100n 0 101n {vdd} 1495n {vdd} 1496n 0)
vtester_low tester_low 0 0
rtsel0 tsel0_drive tsel0 1k
rtsel1 tsel1_drive tsel1 1k
rtsel2 tester_low tsel2 1k
rtsel3 tester_low tsel3 1k
rtsel4 tester_low tsel4 1k
rtsel5 tester_low tsel5 1k
rten ten_drive ten 1k
catb atb 0 2p
vprecharge_on precharge_on 0 pwl(0 0 102n 0 103n 1 108n 1 109n 0 602n 0 603n 1 608n 1 609n 0)
vprecharge_level precharge_level 0 {precharge}
sprecharge atb precharge_level precharge_on 0 tester_switch
vsample_rep sample_rep 0 pwl(0 0 565n 0 566n 1 585n 1 586n 0)
vsample_det sample_det 0 pwl(0 0 1065n 0 1066n 1 1085n 1 1086n 0)
vprecharge_rep precharge_rep 0 pwl(0 0 1102n 0 1103n 1 1108n 1 1109n 0 1302n 0 1303n 1 1308n 1 1309n 0)
vprecharge_det precharge_det 0 pwl(0 0 1202n 0 1203n 1 1208n 1 1209n 0 1402n 0 1403n 1 1408n 1 1409n 0)
.include benches/tester_hold.inc
.model tester_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
btemp die_temp 0 v=temper

.option method=trap
.tran 1n 1.5u 0 1n

.control
save vdd atb die_temp
run
meas tran atb_replica_settled find v(atb) at=560n
meas tran atb_detector_settled find v(atb) at=1060n
meas tran atb_replica_off find v(atb) at=1190n
meas tran atb_detector_off find v(atb) at=1290n
meas tran atb_replica_on find v(atb) at=1390n
meas tran atb_detector_on find v(atb) at=1490n
meas tran vdd_read find v(vdd) at=1390n
meas tran temp_read find v(die_temp) at=1390n
let source_dbm = -30
let gain_db = 20*log10(2*swing_mv/10)
let offset_mv = 1000*(atb_replica_off - atb_detector_off)
let signal_mv = 1000*(atb_replica_on - atb_detector_on) - offset_mv
print source_dbm
print gain_db
print offset_mv
print signal_mv
.endc
.end
