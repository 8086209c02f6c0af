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
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=RTB w=0.5e-6 l=365e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l8 lab=vtail}
T {R_TB 190k: about 6 uA, following the supply, which the tails tolerate} 320 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MTB l=3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l9 lab=vtail}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 lab=vtail}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l12 lab=vss}
T {tail bias diode, 1/15 of a tail. The tails' drains swing with the signal and would couple it onto vbias, where 0.1 mV moves both drops by 0.3%} 340 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CDETP model=cap_cmim w=5.94e-6 l=5.94e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 400 30 0 0 {name=l14 lab=det_gp}
T {coupling 52 fF: k = 0.74 into the gate, 13 fF load on the output} 420 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CDETN model=cap_cmim w=5.94e-6 l=5.94e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l15 lab=outn}
C {devices/lab_pin.sym} 600 30 0 0 {name=l16 lab=det_gn}
T {same as CDETP} 620 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -150 0 0 {name=RDETGP w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l17 lab=vbias}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l18 lab=det_gp}
T {gate bias 50k: corner far below 2.4 GHz} 420 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -150 0 0 {name=RDETGN w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l19 lab=vbias}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l20 lab=det_gn}
T {same as RDETGP} 620 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 150 0 0 {name=MDETP l=0.3u w=10u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l21 lab=det_pd}
C {devices/lab_pin.sym} 380 150 0 0 {name=l22 lab=det_gp}
C {devices/lab_pin.sym} 420 180 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 150 0 0 {name=l24 lab=vss}
T {pair: 1 uA a device at 0.1 uA/um (1/10 of the diode), deep weak inversion, fingers as wide as the diode's. rfmode=1 for NQS at 3.5 GHz} 440 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 150 0 0 {name=MDETN l=0.3u w=10u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l25 lab=det_pd}
C {devices/lab_pin.sym} 580 150 0 0 {name=l26 lab=det_gn}
C {devices/lab_pin.sym} 620 180 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 150 0 0 {name=l28 lab=vss}
T {same as MDETP} 640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MDETC l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l29 lab=det_d}
C {devices/lab_pin.sym} 480 300 0 0 {name=l30 lab=ib_det}
C {devices/lab_pin.sym} 520 330 0 0 {name=l31 lab=det_pd}
C {devices/lab_pin.sym} 520 300 0 0 {name=l32 lab=vss}
T {cascode: holds the pair drains near 0.22 V, so DIBL leaves dV alone} 540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 450 0 0 {name=RDETD w=0.5e-6 l=344e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 420 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 500 480 0 0 {name=l34 lab=det_d}
T {R_D 175k: 0.35 V drop at 2 uA. Its own capacitance is most of the load node's 6 ns, so it is kept short} 520 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MDETI l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l35 lab=det_m}
C {devices/lab_pin.sym} 380 600 0 0 {name=l36 lab=det_d}
C {devices/lab_pin.sym} 420 630 0 0 {name=l37 lab=det_t}
C {devices/lab_pin.sym} 420 600 0 0 {name=l38 lab=vss}
T {buffer input pair: small, because its gate hangs on the load node} 440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MDETO l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l39 lab=det_out}
C {devices/lab_pin.sym} 580 600 0 0 {name=l40 lab=det_out}
C {devices/lab_pin.sym} 620 630 0 0 {name=l41 lab=det_t}
C {devices/lab_pin.sym} 620 600 0 0 {name=l42 lab=vss}
T {same as MDETI, output fed back for unity gain} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 750 0 0 {name=MDETM l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 380 750 0 0 {name=l44 lab=det_m}
C {devices/lab_pin.sym} 420 780 0 0 {name=l45 lab=det_m}
C {devices/lab_pin.sym} 420 750 0 0 {name=l46 lab=vdd}
T {buffer mirror diode} 440 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=MDETL l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 580 750 0 0 {name=l48 lab=det_m}
C {devices/lab_pin.sym} 620 780 0 0 {name=l49 lab=det_out}
C {devices/lab_pin.sym} 620 750 0 0 {name=l50 lab=vdd}
T {buffer mirror output} 640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MDETT l=3u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 0 {name=l51 lab=det_t}
C {devices/lab_pin.sym} 480 900 0 0 {name=l52 lab=vtail}
C {devices/lab_pin.sym} 520 930 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 520 900 0 0 {name=l54 lab=vss}
T {buffer tail, 90 uA at typical, 3u long for output resistance} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1050 0 0 {name=CDETO model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1020 0 0 {name=l55 lab=det_out}
C {devices/lab_pin.sym} 500 1080 0 0 {name=l56 lab=vss}
T {0.5 pF: dominant pole with the bus switch open} 520 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CREPP model=cap_cmim w=5.94e-6 l=5.94e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l58 lab=rep_gp}
T {coupling 52 fF to vss, so the replica gates match the detector's} 1020 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CREPN model=cap_cmim w=5.94e-6 l=5.94e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l60 lab=rep_gn}
T {same as CREPP} 1220 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -150 0 0 {name=RREPGP w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l61 lab=vbias}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l62 lab=rep_gp}
T {gate bias 50k: corner far below 2.4 GHz} 1020 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -150 0 0 {name=RREPGN w=0.5e-6 l=98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l63 lab=vbias}
C {devices/lab_pin.sym} 1200 -120 0 0 {name=l64 lab=rep_gn}
T {same as RREPGP} 1220 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 150 0 0 {name=MREPP l=0.3u w=10u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l65 lab=rep_pd}
C {devices/lab_pin.sym} 980 150 0 0 {name=l66 lab=rep_gp}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l68 lab=vss}
T {pair: 1 uA a device at 0.1 uA/um (1/10 of the diode), deep weak inversion, fingers as wide as the diode's. rfmode=1 for NQS at 3.5 GHz} 1040 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 150 0 0 {name=MREPN l=0.3u w=10u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l69 lab=rep_pd}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l70 lab=rep_gn}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l72 lab=vss}
T {same as MREPP} 1240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MREPC l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l73 lab=rep_d}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l74 lab=ib_det}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l75 lab=rep_pd}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l76 lab=vss}
T {cascode: holds the pair drains near 0.22 V, so DIBL leaves dV alone} 1140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 450 0 0 {name=RREPD w=0.5e-6 l=344e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l78 lab=rep_d}
T {R_D 175k: 0.35 V drop at 2 uA. Its own capacitance is most of the load node's 6 ns, so it is kept short} 1120 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MREPI l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l79 lab=rep_m}
C {devices/lab_pin.sym} 980 600 0 0 {name=l80 lab=rep_d}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l81 lab=rep_t}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l82 lab=vss}
T {buffer input pair: small, because its gate hangs on the load node} 1040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MREPO l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l83 lab=rep_out}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l84 lab=rep_out}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l85 lab=rep_t}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l86 lab=vss}
T {same as MREPI, output fed back for unity gain} 1240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=MREPM l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 980 750 0 0 {name=l88 lab=rep_m}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l89 lab=rep_m}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l90 lab=vdd}
T {buffer mirror diode} 1040 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MREPL l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l92 lab=rep_m}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l93 lab=rep_out}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l94 lab=vdd}
T {buffer mirror output} 1240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=MREPT l=3u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l95 lab=rep_t}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l96 lab=vtail}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l98 lab=vss}
T {buffer tail, 90 uA at typical, 3u long for output resistance} 1140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1050 0 0 {name=CREPO model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1020 0 0 {name=l99 lab=rep_out}
C {devices/lab_pin.sym} 1100 1080 0 0 {name=l100 lab=vss}
T {0.5 pF: dominant pole with the bus switch open} 1120 1000 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p100 lab=vdd}
C {devices/iopin.sym} -300 -380 0 0 {name=p101 lab=vss}
C {devices/ipin.sym} -300 -360 0 0 {name=p102 lab=outp}
C {devices/ipin.sym} -300 -340 0 0 {name=p103 lab=outn}
C {devices/ipin.sym} -300 -320 0 0 {name=p104 lab=ib_det}
C {devices/opin.sym} -300 -300 0 0 {name=p105 lab=det_out}
C {devices/opin.sym} -300 -280 0 0 {name=p106 lab=rep_out}
