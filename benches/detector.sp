* Detector and test bus alone: a known output amplitude read back as a gain
.include spice/lna.spice
.include benches/klu.inc

.param precharge=0
.param swing_mv=25
.param common=0.41
.param tone_ns=100
.param tone_start=1906n
.csparam tone_ns={tone_ns}
.csparam tone_start={tone_start}

vsupply vdd 0 {vdd}

* The LNA's outputs as the detector sees them: common mode, 50 mV differential
* peak (swing_mv a side) from tone_start on, through the followers' 60 ohm,
* 150 fF a side. The amplitude that reaches outp and outn is measured, not assumed.
vcommon common 0 {common}
vswing_p common swing_p dc 0 sin(0 {swing_mv*1m} 3.5e9 {tone_start})
vswing_n swing_n common dc 0 sin(0 {swing_mv*1m} 3.5e9 {tone_start})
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

* Tester, driving the selects straight through 1 kohm (the function bench
* steps them by the test sequencer):
*   settled tone-off reads, atb precharged to {precharge} volts, 450 ns after each select
*   the pair with the tone off, each precharged to its held reading: replica
*   read 189 ns after its select, detector 145 ns after its own
*   the pair again: the replica read before the tone, the detector selected
*   45 ns before the tone starts and read 100 ns after it, the start of the
*   datasheet's read window
* The tone then stays on until tone_ns after its start.
vtsel0 tsel0_drive 0 pwl(0 0 110n 0 111n {vdd} 590n {vdd} 591n 0 1110n 0 1111n {vdd} 1310n {vdd} 1311n 0 1610n 0 1611n {vdd} 1810n {vdd} 1811n 0)
vtsel1 tsel1_drive 0 pwl(0 0 610n 0 611n {vdd} 1090n {vdd} 1091n 0 1360n 0 1361n {vdd} 1560n {vdd} 1561n 0 1860n 0 1861n {vdd})
vten ten_drive 0 pwl(0 0 100n 0 101n {vdd})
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
vprecharge_rep precharge_rep 0 pwl(0 0 1102n 0 1103n 1 1108n 1 1109n 0 1602n 0 1603n 1 1608n 1 1609n 0)
vprecharge_det precharge_det 0 pwl(0 0 1352n 0 1353n 1 1358n 1 1359n 0 1852n 0 1853n 1 1858n 1 1859n 0)
.include benches/tester_hold.inc
.model tester_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
btemp die_temp 0 v=temper

* 3.5 GHz is 3.5 periods a nanosecond, so steps on the whole-ns grid of the
* tester's corners can land on the tone's zero crossings only and miss it (one
* mismatch sample did). These corners put time points on its first peaks.
vguard guard 0 pwl(0 0 {tone_start + 71.43p} 0 {tone_start + 214.29p} 1 {tone_start + 357.14p} 0 {tone_start + 500p} 1)
rguard guard 0 1k

* references for the amplitudes at the tone's frequency
bref_sin ref_sin 0 v=sin(2*3.14159265*3.5e9*(time - tone_start))
bref_cos ref_cos 0 v=cos(2*3.14159265*3.5e9*(time - tone_start))
bout_sin out_sin 0 v=(v(outp) - v(outn))*v(ref_sin)
bout_cos out_cos 0 v=(v(outp) - v(outn))*v(ref_cos)
bgate_sin gate_sin 0 v=(v(xdet.det_gp) - v(xdet.det_gn))*v(ref_sin)
bgate_cos gate_cos 0 v=(v(xdet.det_gp) - v(xdet.det_gn))*v(ref_cos)

.option method=trap
.tran 1n {tone_start + tone_ns*1n} 0 1n

.control
save vdd atb die_temp out_sin out_cos gate_sin gate_cos rep_out det_out xdet.rep_d xdet.det_d
run

meas tran atb_replica_settled find v(atb) at=560n
meas tran atb_detector_settled find v(atb) at=1060n
meas tran atb_replica_off find v(atb) at=1300n
meas tran atb_detector_off find v(atb) at=1506n
meas tran atb_replica_on find v(atb) at=1800n
let read_at = tone_start + 100e-9
meas tran atb_detector_on find v(atb) at=$&read_at
meas tran vdd_read find v(vdd) at=1800n
meas tran temp_read find v(die_temp) at=1800n

* output amplitude over the last 20 ns (70 periods) before the read
let window_from = read_at - 20e-9
meas tran read_out_s integ v(out_sin) from=$&window_from to=$&read_at
meas tran read_out_c integ v(out_cos) from=$&window_from to=$&read_at
let source_dbm = -30
print tone_ns
print tone_start
let swing_read_mv = 1000*sqrt(read_out_s^2 + read_out_c^2)*2/20e-9
let gain_db = 20*log10(swing_read_mv/10)
print source_dbm
print gain_db

* Settled figures, when the tone stays on long enough: the last 20 ns against
* the tone-off levels, and the bus reading from the tone's start for the settle time
if tone_ns ge 200
  let final_to = tone_start + tone_ns*1e-9
  let final_from = final_to - 20e-9
  meas tran final_out_s integ v(out_sin) from=$&final_from to=$&final_to
  meas tran final_out_c integ v(out_cos) from=$&final_from to=$&final_to
  meas tran final_gate_s integ v(gate_sin) from=$&final_from to=$&final_to
  meas tran final_gate_c integ v(gate_cos) from=$&final_from to=$&final_to
  let swing_mv = 1000*sqrt(final_out_s^2 + final_out_c^2)*2/20e-9
  let coupling = sqrt(final_gate_s^2 + final_gate_c^2)/sqrt(final_out_s^2 + final_out_c^2)
  print swing_mv
  print coupling
  meas tran replica_out_off avg v(rep_out) from=1040n to=1060n
  meas tran detector_out_off avg v(det_out) from=1040n to=1060n
  meas tran replica_load_off avg v(xdet.rep_d) from=1040n to=1060n
  meas tran detector_load_off avg v(xdet.det_d) from=1040n to=1060n
  meas tran replica_out_on avg v(rep_out) from=$&final_from to=$&final_to
  meas tran detector_out_on avg v(det_out) from=$&final_from to=$&final_to
  meas tran replica_load_on avg v(xdet.rep_d) from=$&final_from to=$&final_to
  meas tran detector_load_on avg v(xdet.det_d) from=$&final_from to=$&final_to
  wrdata detector_tone.txt v(atb) v(rep_out)
end
.endc
.end
