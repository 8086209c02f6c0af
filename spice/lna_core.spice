* lna_core: CG, CS and buffer with estimated wire loads (the drawn core)
.subckt lna_core vdd vss rfin vb_cg vb_cs vb_cas vb_tail vb_fol outp outn mon_cg mon_cs mon_buf cg_dc
xcg vdd vss rfin vb_cg cg_out mon_cg cg_dc lna_cg
xcs vdd vss rfin vb_cs vb_cas cs_out mon_cs lna_cs
xbuf vdd vss cg_out cs_out outp outn vb_tail vb_fol mon_buf lna_buffer

* wire loads, estimated until the core is extracted, at about 0.1 fF/um of
* wide upper metal over substrate

* port to the CG sources and to C_in, about 400 um
cw_rfin rfin vss 40f

* R_CG, monitor tap and the buffer's coupling cap, about 200 um a side
cw_cg cg_out vss 20f
cw_cs cs_out vss 20f

* followers to the output pins and the detector taps, about 150 um a side
cw_outp outp vss 15f
cw_outn outn vss 15f
.ends lna_core
