* Whole LNA in transient: -30 dBm at 3.5 GHz, test bus stepped through every source
.include spice/lna.spice

vsupply vdd 0 {vdd}

* tone of -30 dBm available (20 mV open-circuit peak) from 1.56 us on
vtone source 0 dc 0 sin(0 20m 3.5e9 1.56u)
rsource source rfin 50

xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna
cmixer_p outp 0 150f
cmixer_n outn 0 150f
.include benches/headroom.inc

* Tester: ten and tsel through 1 kohm with 1 ns edges. It starts with ten low
* and every tsel high, then reads replica, detector, CG, CS, buffer and bias
* monitors with the tone off. With the tone on it steps through the monitors
* while the detector settles, then reads replica and detector with atb
* precharged to 0 V and again with it precharged to vdd.
vtsel0 tsel0_drive 0 pwl(0 {vdd} 90n {vdd} 91n 0 110n 0 111n {vdd} 190n {vdd} 191n 0 1810n 0 1811n {vdd} 1890n {vdd} 1891n 0 1990n 0 1991n {vdd} 2070n {vdd} 2071n 0)
vtsel1 tsel1_drive 0 pwl(0 {vdd} 90n {vdd} 91n 0 200n 0 201n {vdd} 280n {vdd} 281n 0 1900n 0 1901n {vdd} 1980n {vdd} 1981n 0 2080n 0 2081n {vdd} 2160n {vdd} 2161n 0)
vtsel2 tsel2_drive 0 pwl(0 {vdd} 90n {vdd} 91n 0 290n 0 291n {vdd} 590n {vdd} 591n 0 1570n 0 1571n {vdd} 1620n {vdd} 1621n 0)
vtsel3 tsel3_drive 0 pwl(0 {vdd} 90n {vdd} 91n 0 600n 0 601n {vdd} 900n {vdd} 901n 0 1630n 0 1631n {vdd} 1680n {vdd} 1681n 0)
vtsel4 tsel4_drive 0 pwl(0 {vdd} 90n {vdd} 91n 0 910n 0 911n {vdd} 1210n {vdd} 1211n 0 1690n 0 1691n {vdd} 1740n {vdd} 1741n 0)
vtsel5 tsel5_drive 0 pwl(0 {vdd} 90n {vdd} 91n 0 1220n 0 1221n {vdd} 1520n {vdd} 1521n 0 1750n 0 1751n {vdd} 1800n {vdd} 1801n 0)
vten ten_drive 0 pwl(0 0 100n 0 101n {vdd} 2165n {vdd} 2166n 0)
rtsel0 tsel0_drive tsel0 1k
rtsel1 tsel1_drive tsel1 1k
rtsel2 tsel2_drive tsel2 1k
rtsel3 tsel3_drive tsel3 1k
rtsel4 tsel4_drive tsel4 1k
rtsel5 tsel5_drive tsel5 1k
rten ten_drive ten 1k

* tester's 2 pF on atb, precharged for 6 ns inside every dead cycle
catb atb 0 2p
vprecharge_on precharge_on 0 pwl(0 0 2n 0 3n 1 8n 1 9n 0 102n 0 103n 1 108n 1 109n 0 192n 0 193n 1 198n 1 199n 0 282n 0 283n 1 288n 1 289n 0 592n 0 593n 1 598n 1 599n 0 902n 0 903n 1 908n 1 909n 0 1212n 0 1213n 1 1218n 1 1219n 0 1562n 0 1563n 1 1568n 1 1569n 0 1622n 0 1623n 1 1628n 1 1629n 0 1682n 0 1683n 1 1688n 1 1689n 0 1742n 0 1743n 1 1748n 1 1749n 0 1802n 0 1803n 1 1808n 1 1809n 0 1892n 0 1893n 1 1898n 1 1899n 0 1982n 0 1983n 1 1988n 1 1989n 0 2072n 0 2073n 1 2078n 1 2079n 0)
vprecharge_level precharge_level 0 pwl(0 0 1983n 0 1984n {vdd} 2165n {vdd} 2166n 0)
sprecharge atb precharge_level precharge_on 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* references for the gain over one 100 ns window, 350 periods
bref_sin ref_sin 0 v=sin(2*3.14159265*3.5e9*(time - 1.56u))
bref_cos ref_cos 0 v=cos(2*3.14159265*3.5e9*(time - 1.56u))
bout_sin out_sin 0 v=(v(outp) - v(outn))*v(ref_sin)
bout_cos out_cos 0 v=(v(outp) - v(outn))*v(ref_cos)
bin_sin in_sin 0 v=v(rfin)*v(ref_sin)
bin_cos in_cos 0 v=v(rfin)*v(ref_cos)
btemp die_temp 0 v=temper

* Trapezoidal integration keeps the tone's amplitude, where gear damps it by
* about 0.1 dB at this step and the detector's square law doubles that.
.option method=trap
.tran 1n 2.17u 0 1n

.control
save vdd outp outn rfin atb vsupply#branch out_sin out_cos in_sin in_cos die_temp
run

* bus held by nothing while ten is low, every tsel high
meas tran atb_ten_low find v(atb) at=85n

* tone off: replica and detector read like the tone-on reads, monitors settled
meas tran atb_replica_off find v(atb) at=185n
meas tran atb_detector_off find v(atb) at=275n
meas tran atb_cg_monitor find v(atb) at=585n
meas tran atb_cs_monitor find v(atb) at=895n
meas tran atb_buffer_monitor find v(atb) at=1205n
meas tran atb_bias_monitor find v(atb) at=1515n

* tone on, precharged to 0 V and then to vdd, 75 ns after each switch closes
meas tran atb_replica_pre0 find v(atb) at=1885n
meas tran atb_detector_pre0 find v(atb) at=1975n
meas tran atb_replica_prevdd find v(atb) at=2065n
meas tran atb_detector_prevdd find v(atb) at=2155n

meas tran out_s integ v(out_sin) from=1810n to=1910n
meas tran out_c integ v(out_cos) from=1810n to=1910n
meas tran in_s integ v(in_sin) from=1810n to=1910n
meas tran in_c integ v(in_cos) from=1810n to=1910n
let gain_db = 20*log10(sqrt(out_s^2 + out_c^2)/sqrt(in_s^2 + in_c^2))
let port_mv = 1000*sqrt(in_s^2 + in_c^2)*2/100e-9
let source_dbm = -30
meas tran supply_a avg i(vsupply) from=1810n to=2160n
meas tran vdd_read find v(vdd) at=1885n
meas tran temp_read find v(die_temp) at=1885n
let power_mw = -1000*supply_a*vdd_read
print gain_db
print port_mv
print source_dbm
print power_mw
.endc
.end
