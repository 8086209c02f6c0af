v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by lna_detector.py. Edit the script, not this file.} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RC w=0.5e-6 l=49e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=ib_det}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=vbias}
T {R_C 25k: 10 uA lifts the cascode gate 0.25 V above the diode} 20 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MB l=0.3u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 lab=vbias}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l4 lab=vbias}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l6 lab=vss}
T {bias diode: 10 uA at 0.1 uA/um, deep weak inversion like the pairs} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CDETP model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=outp}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=det_gp}
T {coupling 26 fF: k = 0.69 into the gate, 8.4 fF load on the output} 420 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CDETN model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=det_gn}
T {same as CDETP} 620 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -150 0 0 {name=RDETGP w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l11 lab=vbias}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l12 lab=det_gp}
T {gate bias 50k: corner far below 2.4 GHz} 420 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -150 0 0 {name=RDETGN w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l13 lab=vbias}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l14 lab=det_gn}
T {same as RDETGP} 620 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 150 0 0 {name=MDETP l=0.3u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l15 lab=det_pd}
C {devices/lab_pin.sym} 380 150 0 0 {name=l16 lab=det_gp}
C {devices/lab_pin.sym} 420 180 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 420 150 0 0 {name=l18 lab=vss}
T {pair: 0.5 uA at 0.1 uA/um (1/20 of the diode), deep weak inversion. rfmode=1 for NQS at 3.5 GHz} 440 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 150 0 0 {name=MDETN l=0.3u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l19 lab=det_pd}
C {devices/lab_pin.sym} 580 150 0 0 {name=l20 lab=det_gn}
C {devices/lab_pin.sym} 620 180 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 620 150 0 0 {name=l22 lab=vss}
T {same as MDETP} 640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MDETC l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l23 lab=det_d}
C {devices/lab_pin.sym} 480 300 0 0 {name=l24 lab=ib_det}
C {devices/lab_pin.sym} 520 330 0 0 {name=l25 lab=det_pd}
C {devices/lab_pin.sym} 520 300 0 0 {name=l26 lab=vss}
T {cascode: holds the pair drains near 0.2 V, so DIBL leaves dV alone} 540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 450 0 0 {name=RDETD w=0.5e-6 l=688e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 420 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 500 480 0 0 {name=l28 lab=det_d}
T {R_D 350k: 0.36 V drop at 1 uA} 520 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=RDETF w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 570 0 0 {name=l29 lab=det_d}
C {devices/lab_pin.sym} 500 630 0 0 {name=l30 lab=det_f}
T {filter 50k} 520 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 750 0 0 {name=CDETF model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 720 0 0 {name=l31 lab=det_f}
C {devices/lab_pin.sym} 500 780 0 0 {name=l32 lab=vss}
T {filter 60 fF, 3 ns with RDETF} 520 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MDETI l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l33 lab=det_m}
C {devices/lab_pin.sym} 380 900 0 0 {name=l34 lab=det_f}
C {devices/lab_pin.sym} 420 930 0 0 {name=l35 lab=det_t}
C {devices/lab_pin.sym} 420 900 0 0 {name=l36 lab=vss}
T {buffer input pair: 43 uA each, long L for loop gain} 440 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MDETO l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l37 lab=det_out}
C {devices/lab_pin.sym} 580 900 0 0 {name=l38 lab=det_out}
C {devices/lab_pin.sym} 620 930 0 0 {name=l39 lab=det_t}
C {devices/lab_pin.sym} 620 900 0 0 {name=l40 lab=vss}
T {same as MDETI, output fed back for unity gain} 640 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1050 0 0 {name=MDETM l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1020 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l42 lab=det_m}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l43 lab=det_m}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l44 lab=vdd}
T {buffer mirror diode} 440 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1050 0 0 {name=MDETL l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1020 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l46 lab=det_m}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l47 lab=det_out}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l48 lab=vdd}
T {buffer mirror output} 640 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MDETT l=0.3u w=600u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l49 lab=det_t}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l50 lab=vbias}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l52 lab=vss}
T {buffer tail, 85 uA at typical: slews the 2 pF bus at 34 V/us, so a read settles in under 100 ns} 540 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1350 0 0 {name=CDETO model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1320 0 0 {name=l53 lab=det_out}
C {devices/lab_pin.sym} 500 1380 0 0 {name=l54 lab=vss}
T {0.5 pF: dominant pole with the bus switch open} 520 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CREPP model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l56 lab=rep_gp}
T {coupling 26 fF to vss, so the replica gates match the detector's} 1020 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CREPN model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l58 lab=rep_gn}
T {same as CREPP} 1220 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -150 0 0 {name=RREPGP w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l59 lab=vbias}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l60 lab=rep_gp}
T {gate bias 50k: corner far below 2.4 GHz} 1020 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -150 0 0 {name=RREPGN w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l61 lab=vbias}
C {devices/lab_pin.sym} 1200 -120 0 0 {name=l62 lab=rep_gn}
T {same as RREPGP} 1220 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 150 0 0 {name=MREPP l=0.3u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l63 lab=rep_pd}
C {devices/lab_pin.sym} 980 150 0 0 {name=l64 lab=rep_gp}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l66 lab=vss}
T {pair: 0.5 uA at 0.1 uA/um (1/20 of the diode), deep weak inversion. rfmode=1 for NQS at 3.5 GHz} 1040 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 150 0 0 {name=MREPN l=0.3u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l67 lab=rep_pd}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l68 lab=rep_gn}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l70 lab=vss}
T {same as MREPP} 1240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MREPC l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l71 lab=rep_d}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l72 lab=ib_det}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l73 lab=rep_pd}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l74 lab=vss}
T {cascode: holds the pair drains near 0.2 V, so DIBL leaves dV alone} 1140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 450 0 0 {name=RREPD w=0.5e-6 l=688e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l76 lab=rep_d}
T {R_D 350k: 0.36 V drop at 1 uA} 1120 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 600 0 0 {name=RREPF w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l77 lab=rep_d}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l78 lab=rep_f}
T {filter 50k} 1120 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 750 0 0 {name=CREPF model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l79 lab=rep_f}
C {devices/lab_pin.sym} 1100 780 0 0 {name=l80 lab=vss}
T {filter 60 fF, 3 ns with RREPF} 1120 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MREPI l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l81 lab=rep_m}
C {devices/lab_pin.sym} 980 900 0 0 {name=l82 lab=rep_f}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l83 lab=rep_t}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l84 lab=vss}
T {buffer input pair: 43 uA each, long L for loop gain} 1040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MREPO l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l85 lab=rep_out}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 lab=rep_out}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l87 lab=rep_t}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l88 lab=vss}
T {same as MREPI, output fed back for unity gain} 1240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1050 0 0 {name=MREPM l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1020 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 980 1050 0 0 {name=l90 lab=rep_m}
C {devices/lab_pin.sym} 1020 1080 0 0 {name=l91 lab=rep_m}
C {devices/lab_pin.sym} 1020 1050 0 0 {name=l92 lab=vdd}
T {buffer mirror diode} 1040 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1050 0 0 {name=MREPL l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l94 lab=rep_m}
C {devices/lab_pin.sym} 1220 1080 0 0 {name=l95 lab=rep_out}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l96 lab=vdd}
T {buffer mirror output} 1240 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=MREPT l=0.3u w=600u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1170 0 0 {name=l97 lab=rep_t}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l98 lab=vbias}
C {devices/lab_pin.sym} 1120 1230 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1120 1200 0 0 {name=l100 lab=vss}
T {buffer tail, 85 uA at typical: slews the 2 pF bus at 34 V/us, so a read settles in under 100 ns} 1140 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1350 0 0 {name=CREPO model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1320 0 0 {name=l101 lab=rep_out}
C {devices/lab_pin.sym} 1100 1380 0 0 {name=l102 lab=vss}
T {0.5 pF: dominant pole with the bus switch open} 1120 1300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p100 lab=vdd}
C {devices/iopin.sym} -300 -380 0 0 {name=p101 lab=vss}
C {devices/ipin.sym} -300 -360 0 0 {name=p102 lab=outp}
C {devices/ipin.sym} -300 -340 0 0 {name=p103 lab=outn}
C {devices/ipin.sym} -300 -320 0 0 {name=p104 lab=ib_det}
C {devices/opin.sym} -300 -300 0 0 {name=p105 lab=det_out}
C {devices/opin.sym} -300 -280 0 0 {name=p106 lab=rep_out}
