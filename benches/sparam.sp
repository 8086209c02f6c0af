* LNA small signal: gain into the mixer load, input match, stability
.include spice/lna.spice
.include benches/klu.inc

vsupply vdd 0 {vdd}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50

.include benches/idle_tester.inc

xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna
cmixer_p outp 0 150f
cmixer_n outn 0 150f

* ideal balun to a 100 ohm port for the two-port; opened by rbalun for the gain
* run, and DC-blocked so that it never forces outp and outn to one level
cbalun outp balun_dc 10n
rbalun balun_dc balun_p 1e12
vbalun balun_p balun_x 0
ebalun balun_x outn port2 0 1
fbalun 0 port2 vbalun 1
vport2 port2 0 dc 0 ac 0 portnum 2 z0 100

* a 50 ohm port on each output for the modes, DC-blocked and opened by rmode_p
* and rmode_n while the balun is in
cmode_p outp mode_p_dc 10n
rmode_p mode_p_dc port3 1e12
vport3 port3 0 dc 0 ac 0 portnum 3 z0 50
cmode_n outn mode_n_dc 10n
rmode_n mode_n_dc port4 1e12
vport4 port4 0 dc 0 ac 0 portnum 4 z0 50

.control
op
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
wrdata sparam_curves.txt gain s11

* two-port from 0.1 to 20 GHz, output port differential 100 ohm
alter rbalun = 1m
sp lin 400 0.1e9 20e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let mu_min = vecmin(mu)
print mu_min

* three-port from the input to outp and outn, each 50 ohm, taken apart into
* the differential mode (100 ohm) and the common mode (25 ohm)
alter rbalun = 1e12
alter rmode_p = 1m
alter rmode_n = 1m
sp lin 400 0.1e9 20e9
let s_dd = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
let s_d1 = (s_3_1 - s_4_1)/sqrt(2)
let s_1d = (s_1_3 - s_1_4)/sqrt(2)
let s_cc = (s_3_3 + s_3_4 + s_4_3 + s_4_4)/2
let s_c1 = (s_3_1 + s_4_1)/sqrt(2)
let s_1c = (s_1_3 + s_1_4)/sqrt(2)
let delta_dm = s_1_1*s_dd - s_1d*s_d1
let mu_dm = (1 - mag(s_1_1)^2)/(mag(s_dd - delta_dm*conj(s_1_1)) + mag(s_1d*s_d1))
let delta_cm = s_1_1*s_cc - s_1c*s_c1
let mu_cm = (1 - mag(s_1_1)^2)/(mag(s_cc - delta_cm*conj(s_1_1)) + mag(s_1c*s_c1))
let mu_dm_min = vecmin(mu_dm)
let mu_cm_min = vecmin(mu_cm)
print mu_dm_min mu_cm_min
.endc
.end
