* Detector and test bus alone, with mismatch: a known output amplitude read back as a gain
.include spice/lna.spice

vsupply vdd 0 {vdd}

* The LNA's outputs as the detector sees them: 0.41 V common mode, 50 mV
* differential peak from 0.3 us on, through the followers' 60 ohm, 150 fF a side.
* At -30 dBm into a matched port (10 mV) that is a gain of 13.98 dB.
vcommon common 0 0.41
vswing_p common swing_p dc 0 sin(0 25m 3.5e9 0.3u)
vswing_n swing_n common dc 0 sin(0 25m 3.5e9 0.3u)
rfollower_p swing_p outp 60
rfollower_n swing_n outn 60
cmixer_p outp 0 150f
cmixer_n outn 0 150f

* ib_det from the real bias cell; its other outputs are loaded by their own filters
xbias vdd 0 vb_cg vb_cs vb_cas vb_tail vb_fol ib_det mon_bias lna_bias
xdet vdd 0 outp outn ib_det det_out rep_out lna_detector
xbus vdd 0 ten tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 rep_out det_out 0 0 0 mon_bias atb lna_testbus

* tester: replica and detector with the tone off, then with it on after
* 250 ns of settling, precharged to 0 V and then to vdd
vtsel0 tsel0_drive 0 pwl(0 0 110n 0 111n {vdd} 190n {vdd} 191n 0 560n 0 561n {vdd} 640n {vdd} 641n 0 740n 0 741n {vdd} 820n {vdd} 821n 0)
vtsel1 tsel1_drive 0 pwl(0 0 200n 0 201n {vdd} 280n {vdd} 281n 0 650n 0 651n {vdd} 730n {vdd} 731n 0 830n 0 831n {vdd} 910n {vdd} 911n 0)
vten ten_drive 0 pwl(0 0 100n 0 101n {vdd} 915n {vdd} 916n 0)
vtester_low tester_low 0 0
rtsel0 tsel0_drive tsel0 1k
rtsel1 tsel1_drive tsel1 1k
rtsel2 tester_low tsel2 1k
rtsel3 tester_low tsel3 1k
rtsel4 tester_low tsel4 1k
rtsel5 tester_low tsel5 1k
rten ten_drive ten 1k
catb atb 0 2p
vprecharge_on precharge_on 0 pwl(0 0 102n 0 103n 1 108n 1 109n 0 192n 0 193n 1 198n 1 199n 0 552n 0 553n 1 558n 1 559n 0 642n 0 643n 1 648n 1 649n 0 732n 0 733n 1 738n 1 739n 0 822n 0 823n 1 828n 1 829n 0)
vprecharge_level precharge_level 0 pwl(0 0 733n 0 734n {vdd} 915n {vdd} 916n 0)
sprecharge atb precharge_level precharge_on 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
btemp die_temp 0 v=temper

.option method=trap
.tran 1n 915n 0 1n

.control
save vdd atb die_temp
run
meas tran atb_replica_off find v(atb) at=185n
meas tran atb_detector_off find v(atb) at=275n
meas tran atb_replica_pre0 find v(atb) at=635n
meas tran atb_detector_pre0 find v(atb) at=725n
meas tran atb_replica_prevdd find v(atb) at=815n
meas tran atb_detector_prevdd find v(atb) at=905n
meas tran vdd_read find v(vdd) at=635n
meas tran temp_read find v(die_temp) at=635n
let source_dbm = -30
let gain_db = 20*log10(50/10)
let offset_mv = 1000*(atb_replica_off - atb_detector_off)
let signal_mv = 1000*(atb_replica_pre0 - atb_detector_pre0) - offset_mv
print source_dbm
print gain_db
print offset_mv
print signal_mv
.endc
.end
