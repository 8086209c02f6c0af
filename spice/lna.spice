* lna: the whole macro
.include input_coil.spice
.include lna_core.spice
.include ../build/layout/lna_core_routes.spice

.subckt lna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd vss
xcoil rfin vss input_coil
xcore vdd_core vss_core rfin_core vb_cg vb_cs vb_cas vb_tail vb_fol outp_core outn_core mon_cg mon_cs mon_buf cg_dc lna_core
xbias vdd vss vb_cg vb_cs vb_cas vb_tail vb_fol ib_det mon_bias cg_dc lna_bias
xdet vdd vss outp outn ib_det det_out rep_out lna_detector
xbus vdd vss ten tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 rep_out det_out mon_cg mon_cs mon_buf mon_bias atb lna_testbus

* the core's routes from its pins to its devices, as the layout script
* sums them from the widths and cuts that it draws
r_route_rfin rfin rfin_core {r_route_rfin}
r_route_outp outp_core outp {r_route_outp}
r_route_outn outn_core outn {r_route_outn}
r_route_vdd vdd vdd_core {r_route_vdd}
r_route_vss vss_core vss {r_route_vss}

* wire loads between blocks, estimated at about 0.1 fF/um: the port to the
* core's rfin pin and the outputs to the pins and detector taps, about 100 um
* each, and the detector outputs to the bus cell, about 100 um of narrow metal
cw_rfin rfin vss 10f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_det_out det_out vss 10f
cw_rep_out rep_out vss 10f
.ends lna
