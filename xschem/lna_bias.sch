v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by lna_bias.py. Edit the script, not this file.} -400 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -400 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 -380 0 0 {name=p1 lab=vss}
C {devices/opin.sym} -200 -360 0 0 {name=p2 lab=vb_cg}
C {devices/opin.sym} -200 -340 0 0 {name=p3 lab=vb_cs}
C {devices/opin.sym} -200 -320 0 0 {name=p4 lab=vb_cas}
C {devices/opin.sym} -200 -300 0 0 {name=p5 lab=vb_tail}
C {devices/opin.sym} -200 -280 0 0 {name=p6 lab=vb_fol}
C {devices/opin.sym} -200 -260 0 0 {name=p7 lab=ib_det}
C {devices/opin.sym} -200 -240 0 0 {name=p8 lab=mon_bias}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=p1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=n1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
T {core mirror, long channel for matching} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=1u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=p1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l15 lab=p1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 lab=vdd}
T {core diode, same as MP1} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 lab=n1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=n1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=vss}
T {reference device of the constant-gm loop, half an RF finger} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 900 0 0 0 {name=MN2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l21 lab=p1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} 920 30 0 1 {name=l23 lab=nr}
C {devices/lab_pin.sym} 920 0 0 1 {name=l24 lab=vss}
T {K = 4 copies of MN1} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RB w=1e-06 l=19.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l25 lab=nr}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l26 lab=vss}
T {R_B = 5.15k sets gm of MN1, 20 uA a branch at typical} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MS3 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l29 lab=su}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l30 lab=vdd}
T {weak pull-up, 0.5 to 1.3 uA once running} 1440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l31 lab=su}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l32 lab=n1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l34 lab=vss}
T {pulls su low once n1 is up} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l35 lab=p1}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l36 lab=su}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l38 lab=vss}
T {kicks p1 low while the core is off} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPcg l=1u w=42.5u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l40 lab=p1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l41 lab=dcg}
C {devices/lab_pin.sym} 20 300 0 1 {name=l42 lab=vdd}
T {CG replica, 42.5 uA: a diode finger at Vds = Vgs, for 0.4 mA a CG unit at 0.6 V} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 300 0 0 {name=MRcg l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {devices/lab_pin.sym} 320 270 0 1 {name=l43 lab=dcg}
C {devices/lab_pin.sym} 280 300 0 0 {name=l44 lab=dcg}
C {devices/lab_pin.sym} 320 330 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l46 lab=vss}
T {one CG finger of the 50} 240 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=Rcg w=5e-07 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 270 0 1 {name=l47 lab=dcg}
C {devices/lab_pin.sym} 600 330 0 1 {name=l48 lab=vb_cg}
T {bias filter} 540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=Ccg model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 1 {name=l49 lab=vb_cg}
C {devices/lab_pin.sym} 900 330 0 1 {name=l50 lab=vss}
T {bias filter, 40 ns} 840 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPcs l=1u w=32.5u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l52 lab=p1}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l53 lab=na}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l54 lab=vdd}
T {CS replica, 32.5 uA: one 2 um finger of the 200 in the CS device} 1140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=Rsh w=5e-07 l=23.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l55 lab=na}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l56 lab=nb}
T {sets the CS drain about 0.3 V above ground, I*R tracks the overdrive} 1440 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1800 300 0 0 {name=MRcas l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l57 lab=nb}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l58 lab=na}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l59 lab=nx}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l60 lab=vss}
T {cascode finger} 1740 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2100 300 0 0 {name=MRcs l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l61 lab=nx}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l62 lab=nb}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l64 lab=vss}
T {CS finger at the CS drain voltage} 2040 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rcs w=5e-07 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l65 lab=nb}
C {devices/lab_pin.sym} 0 630 0 1 {name=l66 lab=vb_cs}
T {bias filter} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=Ccs model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 1 {name=l67 lab=vb_cs}
C {devices/lab_pin.sym} 300 630 0 1 {name=l68 lab=vss}
T {bias filter, 40 ns} 240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=Rcas w=5e-07 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 570 0 1 {name=l69 lab=na}
C {devices/lab_pin.sym} 600 630 0 1 {name=l70 lab=vb_cas}
T {bias filter} 540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=Ccas model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 1 {name=l71 lab=vb_cas}
C {devices/lab_pin.sym} 900 630 0 1 {name=l72 lab=vss}
T {bias filter, 40 ns} 840 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPtail l=1u w=107.5u ng=43 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l74 lab=p1}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l75 lab=dt}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l76 lab=vdd}
T {tail replica current, 100 uA for 3 mA tails} 1140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MRtail l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l77 lab=dt}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l78 lab=dt}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l79 lab=nt}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l80 lab=vss}
T {tail finger pair, 1:30} 1440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=Rtail w=1e-06 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l81 lab=nt}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l82 lab=vss}
T {1 kohm = 30 x the 33 ohm degeneration of a tail} 1740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=Rtf w=5e-07 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l83 lab=dt}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l84 lab=vb_tail}
T {bias filter} 2040 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=Ctf model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l85 lab=vb_tail}
C {devices/lab_pin.sym} 0 930 0 1 {name=l86 lab=vss}
T {bias filter, 40 ns} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MPfol l=1u w=32.5u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 280 900 0 0 {name=l88 lab=p1}
C {devices/lab_pin.sym} 320 930 0 1 {name=l89 lab=df}
C {devices/lab_pin.sym} 320 900 0 1 {name=l90 lab=vdd}
T {follower replica current, half a finger at the follower density} 240 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 900 0 0 {name=MRfol l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {devices/lab_pin.sym} 620 870 0 1 {name=l91 lab=df}
C {devices/lab_pin.sym} 580 900 0 0 {name=l92 lab=df}
C {devices/lab_pin.sym} 620 930 0 1 {name=l93 lab=sf}
C {devices/lab_pin.sym} 620 900 0 1 {name=l94 lab=vss}
T {half follower finger, bulk at vss like the follower} 540 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 900 0 0 {name=Rfol w=5e-07 l=25.12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 870 0 1 {name=l95 lab=sf}
C {devices/lab_pin.sym} 900 930 0 1 {name=l96 lab=vss}
T {I*R puts the follower source near 0.4 V} 840 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=Rff w=5e-07 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l97 lab=df}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l98 lab=vb_fol}
T {bias filter} 1140 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=Cff model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 870 0 1 {name=l99 lab=vb_fol}
C {devices/lab_pin.sym} 1500 930 0 1 {name=l100 lab=vss}
T {bias filter, 40 ns} 1440 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=Rdet w=5e-07 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 870 0 1 {name=l101 lab=p1}
C {devices/lab_pin.sym} 1800 930 0 1 {name=l102 lab=pdet}
T {gate filter of the detector source} 1740 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 900 0 0 {name=Cdet model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2100 930 0 1 {name=l104 lab=pdet}
T {gate filter of the detector source} 2040 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPdet l=1u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l106 lab=pdet}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l107 lab=ib_det}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l108 lab=vdd}
T {10 uA into the detector diode} -60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MPmon l=1u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l110 lab=p1}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l111 lab=dm}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l112 lab=vdd}
T {monitor copy of the reference current} 240 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNmon l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l113 lab=dm}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l114 lab=dm}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l116 lab=vss}
T {monitor diode, same as MN1} 540 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=Rmon w=5e-07 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l117 lab=dm}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l118 lab=mon_bias}
T {isolates the monitor diode from the test bus} 840 1260 0 0 0.2 0.2 {}
