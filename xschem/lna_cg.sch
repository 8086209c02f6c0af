v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_cg: common-gate input stage} 0 -320 0 0 0.4 0.4 {}
T {CG device: five 10-finger units of 2 um x 0.13 um at 0.31 mA each,
gm + gmb = 19.5 mS for the 50 ohm match at gm/Id = 12.6.
Units keep each gate contact short: rgo of the kit's RF model
is per instance, so one 50-finger device had 40 ohm of gate.} 80 -40 0 0 0.2 0.2 {}
T {M1 is unit 1 of 5, kept apart so that benches can probe it} 80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=20u ng=10 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=p1 lab=gate}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p2 lab=cg_out}
C {devices/lab_pin.sym} 20 30 0 0 {name=p3 lab=rfin}
C {devices/lab_pin.sym} 20 0 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 120 0 0 {name=M2[3:0] l=0.13u w=20u ng=10 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} -20 120 0 0 {name=p5 lab=gate}
C {devices/lab_pin.sym} 20 90 0 0 {name=p6 lab=cg_out}
C {devices/lab_pin.sym} 20 150 0 0 {name=p7 lab=rfin}
C {devices/lab_pin.sym} 20 120 0 0 {name=p8 lab=vss}
T {R_CG 400 ohm: 0.62 V drop at 1.55 mA leaves the CG 0.2 V above Vdsat at slow_hot.
4 um wide for 0.4 mA/um} 80 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=4e-6 l=5.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 0 -170 0 0 {name=p10 lab=cg_out}
T {gate feed, about 5 kohm: keeps the bias replica's noise off the gate} 480 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R2 w=0.5e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -230 0 0 {name=p11 lab=vb_cg}
C {devices/lab_pin.sym} 400 -170 0 0 {name=p12 lab=gate}
T {gate decoupling 2.4 pF in four 20 um units: 19 ohm at 3.5 GHz, small next to 1/gm = 50 ohm} 480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -60 0 0 {name=C1[3:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -90 0 0 {name=p13 lab=gate}
C {devices/lab_pin.sym} 400 -30 0 0 {name=p14 lab=vss}
T {monitor isolation 20 kohm: the bus sees the load drop, the RF node sees no bus} 480 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 80 0 0 {name=R3 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 50 0 0 {name=p15 lab=cg_out}
C {devices/lab_pin.sym} 400 110 0 0 {name=p16 lab=mon_cg}
T {DC sense 20 kohm: the bias servo holds this node, so the CG current follows neither supply nor Vds} 480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R4 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=p23 lab=cg_out}
C {devices/lab_pin.sym} 400 230 0 0 {name=p24 lab=cg_dc}
C {devices/iopin.sym} -300 -260 0 0 {name=p17 lab=vdd}
C {devices/iopin.sym} -300 -240 0 0 {name=p18 lab=vss}
C {devices/iopin.sym} -300 -220 0 0 {name=p19 lab=rfin}
C {devices/ipin.sym} -300 -200 0 0 {name=p20 lab=vb_cg}
C {devices/opin.sym} -300 -180 0 0 {name=p21 lab=cg_out}
C {devices/opin.sym} -300 -160 0 0 {name=p22 lab=mon_cg}
C {devices/opin.sym} -300 -140 0 0 {name=p25 lab=cg_dc}
