* lna_core: CG, CS and buffer, drawn as one core; its wiring comes from extraction
.subckt lna_core vdd vss rfin vb_cg vb_cs vb_cas vb_tail vb_fol outp outn mon_cg mon_cs mon_buf cg_dc
xcg vdd vss rfin vb_cg cg_out mon_cg cg_dc lna_cg
xcs vdd vss rfin vb_cs vb_cas cs_out mon_cs lna_cs
xbuf vdd vss cg_out cs_out outp outn vb_tail vb_fol mon_buf lna_buffer
.ends lna_core
