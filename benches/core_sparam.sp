* Drawn core alone: gain into the mixer load, biased by the bias cell's schematic
.include spice/input_coil.spice
.include build/lna_bias.spice
.include benches/klu.inc
.include build/layout/lna_core_routes.spice

vsupply vdd 0 {vdd}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50

xcoil rfin 0 input_coil
xcore vdd_core vss_core rfin_core vb_cg vb_cs vb_cas vb_tail vb_fol outp_core outn_core mon_cg mon_cs mon_buf cg_dc lna_core
r_route_rfin rfin rfin_core {r_route_rfin}
r_route_outp outp_core outp {r_route_outp}
r_route_outn outn_core outn {r_route_outn}
r_route_vdd vdd vdd_core {r_route_vdd}
r_route_vss vss_core 0 {r_route_vss}
xbias vdd 0 vb_cg vb_cs vb_cas vb_tail vb_fol ib_det mon_bias cg_dc lna_bias
cmixer_p outp 0 150f
cmixer_n outn 0 150f

.control
op
let supply_ma = -1000*i(vsupply)
print supply_ma

ac lin 211 2.4e9 4.5e9
let gain = db((v(outp) - v(outn))/v(rfin))
let s11 = db(2*v(rfin) - 1)
let gain_min_db = vecmin(gain)
let gain_max_db = vecmax(gain)
let s11_max_db = vecmax(s11)
print gain_min_db gain_max_db s11_max_db
.endc
.end
