* LNA small signal: gain into the mixer load, input match, stability
.include spice/lna.spice

vsupply vdd 0 {vdd}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50

* tester pins held low through the tester's source resistance
vtest_low tester_low 0 0
rten tester_low ten 1k
rtsel0 tester_low tsel0 1k
rtsel1 tester_low tsel1 1k
rtsel2 tester_low tsel2 1k
rtsel3 tester_low tsel3 1k
rtsel4 tester_low tsel4 1k
rtsel5 tester_low tsel5 1k
catb atb 0 2p

xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna
cmixer_p outp 0 150f
cmixer_n outn 0 150f

* ideal balun to a 100 ohm port for the two-port; opened by rbalun for the gain run
rbalun outp balun_p 1e12
vbalun balun_p balun_x 0
ebalun balun_x outn port2 0 1
fbalun 0 port2 vbalun 1
vport2 port2 0 dc 0 ac 0 portnum 2 z0 100

.control
op
let hr_cg = @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[vdss]
let hr_cs = @n.xlna.xcore.xcs.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcs.xm1.nsg13_lv_nmos[vdss]
let hr_cascode = @n.xlna.xcore.xcs.xm3.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcs.xm3.nsg13_lv_nmos[vdss]
let hr_follower = @n.xlna.xcore.xbuf.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xbuf.xm1.nsg13_lv_nmos[vdss]
let hr_tail = @n.xlna.xcore.xbuf.xm5.nsg13_lv_nmos[vds] - @n.xlna.xcore.xbuf.xm5.nsg13_lv_nmos[vdss]
print hr_cg hr_cs hr_cascode hr_follower hr_tail
let supply_ma = -1000*i(vsupply)
print supply_ma

* gain and match with the mixer's 150 fF alone
ac lin 211 2.4e9 4.5e9
let gain = db((v(outp) - v(outn))/v(rfin))
let s11 = db(2*v(rfin) - 1)
let gain_min_db = vecmin(gain)
let gain_max_db = vecmax(gain)
let s11_max_db = vecmax(s11)
meas ac gain_3g5_db find gain at=3.5e9
print gain_min_db gain_max_db s11_max_db

* two-port from 0.1 to 20 GHz, output port differential 100 ohm
alter rbalun = 1m
sp lin 400 0.1e9 20e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let mu_min = vecmin(mu)
print mu_min
.endc
.end
