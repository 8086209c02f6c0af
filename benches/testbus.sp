* Test bus alone with ten low and every select high: the bus must keep its precharge
.include spice/lna.spice
.include benches/klu.inc

.param bus_level=0.15
.csparam bus_level={bus_level}

vsupply vdd 0 {vdd}

* Sources as the bus cell sees them: the replica and detector from the real
* detector and its bias, the four monitors behind their own 20 kohm rppd from
* levels near today's. Every source sits at least 0.2 V above the bus level.
rcg_sense vdd cg_dc 20k
xbias vdd 0 vb_cg vb_cs vb_cas vb_tail vb_fol ib_det mon_bias_level cg_dc lna_bias
xdet vdd 0 vcommon vcommon ib_det det_out rep_out lna_detector
vcommon vcommon 0 0.41
vcg_level cg_level 0 0.57
vcs_level cs_level 0 0.72
vbuffer_level buffer_level 0 0.38
xcg_isolation cg_level mon_cg 0 rppd w=0.5e-6 l=38.19e-6 m=1 b=0
xcs_isolation cs_level mon_cs 0 rppd w=0.5e-6 l=38.19e-6 m=1 b=0
xbuffer_isolation buffer_level mon_buf 0 rppd w=0.5e-6 l=38.19e-6 m=1 b=0
xbus vdd 0 ten tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 rep_out det_out mon_cg mon_cs mon_buf mon_bias_level atb lna_testbus

* Tester: ten held low through 1 kohm, every select raised through 1 kohm at
* 100 ns, atb (2 pF) precharged to bus_level until 50 ns and then left alone
vtester_low tester_low 0 0
rten tester_low ten 1k
vselect select_drive 0 pwl(0 0 100n 0 101n {vdd})
rtsel0 select_drive tsel0 1k
rtsel1 select_drive tsel1 1k
rtsel2 select_drive tsel2 1k
rtsel3 select_drive tsel3 1k
rtsel4 select_drive tsel4 1k
rtsel5 select_drive tsel5 1k
catb atb 0 2p
vprecharge_on precharge_on 0 pwl(0 1 50n 1 51n 0)
vbus_level bus_level 0 {bus_level}
sprecharge atb bus_level precharge_on 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.tran 1n 1.1u 0 5n

.control
save atb tsel0 ten
run
meas tran atb_high max v(atb) from=60n to=1.1u
meas tran atb_low min v(atb) from=60n to=1.1u
meas tran tsel_high find v(tsel0) at=1.1u
let above = abs(atb_high - bus_level)
let below = abs(atb_low - bus_level)
let atb_drift_mv = 500*(above + below + abs(above - below))
print atb_drift_mv
.endc
.end
