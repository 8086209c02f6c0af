v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_buffer: AC-coupled differential source followers} 0 -420 0 0 0.4 0.4 {}
T {coupling 1.35 pF: k = 0.94 into the bootstrapped follower gate} 80 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=p1 lab=inp}
C {devices/lab_pin.sym} 0 -270 0 0 {name=p2 lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} -200 -300 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -330 0 0 {name=p3 lab=inn}
C {devices/lab_pin.sym} -200 -270 0 0 {name=p4 lab=gate_n}
T {gate bias 20 kohm: corner at 8 MHz, far below the band} 480 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -330 0 0 {name=p5 lab=vb_fol}
C {devices/lab_pin.sym} 400 -270 0 0 {name=p6 lab=gate_p}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=p7 lab=vb_fol}
C {devices/lab_pin.sym} 600 -270 0 0 {name=p8 lab=gate_n}
T {followers: ten 5-finger units a side at 3.5 mA. Their noise sits behind the stage
gain only, so they carry current, and fewer units would load cg_out less but add noise.} 80 0 0 0 0.2 0.2 {}
T {M1 and M3 are unit 1 of 10, kept apart so that benches can probe them} 80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=10u ng=5 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=p9 lab=gate_p}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p10 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=p11 lab=outp}
C {devices/lab_pin.sym} 20 0 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 120 0 0 {name=M2[8:0] l=0.13u w=10u ng=5 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} -20 120 0 0 {name=p13 lab=gate_p}
C {devices/lab_pin.sym} 20 90 0 0 {name=p14 lab=vdd}
C {devices/lab_pin.sym} 20 150 0 0 {name=p15 lab=outp}
C {devices/lab_pin.sym} 20 120 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -200 0 0 0 {name=M3 l=0.13u w=10u ng=5 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} -220 0 0 0 {name=p17 lab=gate_n}
C {devices/lab_pin.sym} -180 -30 0 0 {name=p18 lab=vdd}
C {devices/lab_pin.sym} -180 30 0 0 {name=p19 lab=outn}
C {devices/lab_pin.sym} -180 0 0 0 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -200 120 0 0 {name=M4[8:0] l=0.13u w=10u ng=5 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} -220 120 0 0 {name=p21 lab=gate_n}
C {devices/lab_pin.sym} -180 90 0 0 {name=p22 lab=vdd}
C {devices/lab_pin.sym} -180 150 0 0 {name=p23 lab=outn}
C {devices/lab_pin.sym} -180 120 0 0 {name=p24 lab=vss}
T {tails: twelve 20 um x 0.26 um units a side at 3.5 mA, as drawn, a 1:50 slice of each in
the bias replica. M5 and M6 are unit 1 of 12, kept apart so that benches can probe them.} 80 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M5 l=0.26u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=p25 lab=vb_tail}
C {devices/lab_pin.sym} 20 230 0 0 {name=p26 lab=outp}
C {devices/lab_pin.sym} 20 290 0 0 {name=p27 lab=tail_p}
C {devices/lab_pin.sym} 20 260 0 0 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 260 0 0 {name=M6 l=0.26u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -220 260 0 0 {name=p29 lab=vb_tail}
C {devices/lab_pin.sym} -180 230 0 0 {name=p30 lab=outn}
C {devices/lab_pin.sym} -180 290 0 0 {name=p31 lab=tail_n}
C {devices/lab_pin.sym} -180 260 0 0 {name=p32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=M7[10:0] l=0.26u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 260 0 0 {name=p48 lab=vb_tail}
C {devices/lab_pin.sym} 1020 230 0 0 {name=p49 lab=outp}
C {devices/lab_pin.sym} 1020 290 0 0 {name=p50 lab=tail_p}
C {devices/lab_pin.sym} 1020 260 0 0 {name=p51 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=M8[10:0] l=0.26u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 260 0 0 {name=p52 lab=vb_tail}
C {devices/lab_pin.sym} 1320 230 0 0 {name=p53 lab=outn}
C {devices/lab_pin.sym} 1320 290 0 0 {name=p54 lab=tail_n}
C {devices/lab_pin.sym} 1320 260 0 0 {name=p55 lab=vss}
T {degeneration about 17 ohm: 60 mV at 3.5 mA, lowers the tail's noise current and mismatch} 80 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 380 0 0 {name=R3 w=15e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 350 0 0 {name=p33 lab=tail_p}
C {devices/lab_pin.sym} 0 410 0 0 {name=p34 lab=vss}
C {sg13g2_pr/rppd.sym} -200 380 0 0 {name=R4 w=15e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 350 0 0 {name=p35 lab=tail_n}
C {devices/lab_pin.sym} -200 410 0 0 {name=p36 lab=vss}
T {monitor isolation 20 kohm on one output} 480 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 80 0 0 {name=R5 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 50 0 0 {name=p37 lab=outp}
C {devices/lab_pin.sym} 400 110 0 0 {name=p38 lab=mon_buf}
C {devices/iopin.sym} -500 -360 0 0 {name=p39 lab=vdd}
C {devices/iopin.sym} -500 -340 0 0 {name=p40 lab=vss}
C {devices/ipin.sym} -500 -320 0 0 {name=p41 lab=inp}
C {devices/ipin.sym} -500 -300 0 0 {name=p42 lab=inn}
C {devices/opin.sym} -500 -280 0 0 {name=p43 lab=outp}
C {devices/opin.sym} -500 -260 0 0 {name=p44 lab=outn}
C {devices/ipin.sym} -500 -240 0 0 {name=p45 lab=vb_tail}
C {devices/ipin.sym} -500 -220 0 0 {name=p46 lab=vb_fol}
C {devices/opin.sym} -500 -200 0 0 {name=p47 lab=mon_buf}
