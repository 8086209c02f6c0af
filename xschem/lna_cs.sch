v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_cs: cascoded common-source cancelling stage} 0 -420 0 0 0.4 0.4 {}
T {C_in 4.6 pF, four 27.5 um units as drawn: k_in = 0.83 into the CS gate at 3.5 GHz} 80 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C1[3:0] model=cap_cmim w=27.5e-6 l=27.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=p1 lab=rfin}
C {devices/lab_pin.sym} 0 -270 0 0 {name=p2 lab=gate}
T {gate bias 10 kohm: its noise current is shunted by C_in into the port} 480 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -330 0 0 {name=p3 lab=vb_cs}
C {devices/lab_pin.sym} 400 -270 0 0 {name=p4 lab=gate}
T {CS device: forty 5-finger units of 2 um x 0.13 um at 6.7 mA (typical). Short units keep the
per-instance gate resistance near 1 ohm. Forty-eight units read 0.14 dB more NF
at slow_hot, because their gate capacitance loads rfin.} 80 0 0 0 0.2 0.2 {}
T {M1 is unit 1 of 40, kept apart so that benches can probe it} 80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=10u ng=5 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=p5 lab=gate}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p6 lab=mid}
C {devices/lab_pin.sym} 20 30 0 0 {name=p7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 120 0 0 {name=M2[38:0] l=0.13u w=10u ng=5 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} -20 120 0 0 {name=p9 lab=gate}
C {devices/lab_pin.sym} 20 90 0 0 {name=p10 lab=mid}
C {devices/lab_pin.sym} 20 150 0 0 {name=p11 lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=p12 lab=vss}
T {cascode: eight 20-finger units, 320 um for about 0.2 V of Vdsat at 6.7 mA} 80 -160 0 0 0.2 0.2 {}
T {M3 is unit 1 of 8, kept apart so that benches can probe it} 80 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -160 0 0 {name=M3 l=0.13u w=40u ng=20 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -160 0 0 {name=p13 lab=cas_gate}
C {devices/lab_pin.sym} 20 -190 0 0 {name=p14 lab=cs_out}
C {devices/lab_pin.sym} 20 -130 0 0 {name=p15 lab=mid}
C {devices/lab_pin.sym} 20 -160 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -200 -160 0 0 {name=M4[6:0] l=0.13u w=40u ng=20 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} -220 -160 0 0 {name=p17 lab=cas_gate}
C {devices/lab_pin.sym} -180 -190 0 0 {name=p18 lab=cs_out}
C {devices/lab_pin.sym} -180 -130 0 0 {name=p19 lab=mid}
C {devices/lab_pin.sym} -180 -160 0 0 {name=p20 lab=vss}
T {cascode gate feed 5 kohm and 4.6 pF of decoupling in four 27.5 um units, drawn beside the
stage. The gate must be an AC ground up to 4.5 GHz: 0.6 pF there left 59 ohm and cost 0.2 dB of NF at slow_hot.} 480 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -160 0 0 {name=R2 w=0.5e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -190 0 0 {name=p21 lab=vb_cas}
C {devices/lab_pin.sym} 400 -130 0 0 {name=p22 lab=cas_gate}
C {sg13g2_pr/cap_cmim.sym} 400 -40 0 0 {name=C2[3:0] model=cap_cmim w=27.5e-6 l=27.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -70 0 0 {name=p23 lab=cas_gate}
C {devices/lab_pin.sym} 400 -10 0 0 {name=p24 lab=vss}
T {R_CS: six of R_CG's 400 ohm units in parallel, 66.5 ohm. They are interleaved with
R_CG in one row, so the gain ratio that sets the cancellation tracks. 0.44 V at 6.7 mA.} 80 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -380 0 0 {name=R3[5:0] w=4e-6 l=5.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -410 0 0 {name=p25 lab=vdd}
C {devices/lab_pin.sym} 0 -350 0 0 {name=p26 lab=cs_out}
T {monitor isolation 20 kohm} 480 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 80 0 0 {name=R4 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 50 0 0 {name=p27 lab=cs_out}
C {devices/lab_pin.sym} 400 110 0 0 {name=p28 lab=mon_cs}
C {devices/iopin.sym} -400 -360 0 0 {name=p29 lab=vdd}
C {devices/iopin.sym} -400 -340 0 0 {name=p30 lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p31 lab=rfin}
C {devices/ipin.sym} -400 -300 0 0 {name=p32 lab=vb_cs}
C {devices/ipin.sym} -400 -280 0 0 {name=p33 lab=vb_cas}
C {devices/opin.sym} -400 -260 0 0 {name=p34 lab=cs_out}
C {devices/opin.sym} -400 -240 0 0 {name=p35 lab=mon_cs}
