v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by lna_testbus.py. Edit the script, not this file.} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ten}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=enb0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 lab=vdd}
T {NAND pull-up, minimum logic size} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=tsel0}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=enb0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l8 lab=vdd}
T {NAND pull-up, minimum logic size} 240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l9 lab=ten}
C {devices/lab_pin.sym} 20 200 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 170 0 0 {name=l11 lab=enb0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l12 lab=mid0}
T {NAND stack, minimum logic size} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l13 lab=tsel0}
C {devices/lab_pin.sym} 20 300 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 20 270 0 0 {name=l15 lab=mid0}
C {devices/lab_pin.sym} 20 330 0 0 {name=l16 lab=vss}
T {NAND stack, minimum logic size} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 lab=enb0}
C {devices/lab_pin.sym} 420 0 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=en0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l20 lab=vdd}
T {inverter, drives one switch gate} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l21 lab=enb0}
C {devices/lab_pin.sym} 420 200 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 420 170 0 0 {name=l23 lab=en0}
C {devices/lab_pin.sym} 420 230 0 0 {name=l24 lab=vss}
T {inverter, drives one switch gate} 440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M7 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 500 0 0 {name=l25 lab=en0}
C {devices/lab_pin.sym} 220 500 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 220 470 0 0 {name=l27 lab=src0}
C {devices/lab_pin.sym} 220 530 0 0 {name=l28 lab=atb}
T {switch, 0.3u gives 3x the on-current per leakage of 0.13u and keeps Ron under 5k at ss -20 C} 240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=M8 l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 500 0 0 {name=l29 lab=enb0}
C {devices/lab_pin.sym} 420 500 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 420 530 0 0 {name=l31 lab=src0}
C {devices/lab_pin.sym} 420 470 0 0 {name=l32 lab=atb}
T {switch, twice the NMOS for hole mobility, 0.3u cuts its leakage 10x against 0.13u} 440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l33 lab=ten}
C {devices/lab_pin.sym} 820 0 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l35 lab=enb1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l36 lab=vdd}
T {NAND pull-up, minimum logic size} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l37 lab=tsel1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l39 lab=enb1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l40 lab=vdd}
T {NAND pull-up, minimum logic size} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=l41 lab=ten}
C {devices/lab_pin.sym} 820 200 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 820 170 0 0 {name=l43 lab=enb1}
C {devices/lab_pin.sym} 820 230 0 0 {name=l44 lab=mid1}
T {NAND stack, minimum logic size} 840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l45 lab=tsel1}
C {devices/lab_pin.sym} 820 300 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 820 270 0 0 {name=l47 lab=mid1}
C {devices/lab_pin.sym} 820 330 0 0 {name=l48 lab=vss}
T {NAND stack, minimum logic size} 840 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l49 lab=enb1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l51 lab=en1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l52 lab=vdd}
T {inverter, drives one switch gate} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l53 lab=enb1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l55 lab=en1}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l56 lab=vss}
T {inverter, drives one switch gate} 1240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M15 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 500 0 0 {name=l57 lab=en1}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l59 lab=src1}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l60 lab=atb}
T {switch, 0.3u gives 3x the on-current per leakage of 0.13u and keeps Ron under 5k at ss -20 C} 1040 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=M16 l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l61 lab=enb1}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l63 lab=src1}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l64 lab=atb}
T {switch, twice the NMOS for hole mobility, 0.3u cuts its leakage 10x against 0.13u} 1240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M17 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l65 lab=ten}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l67 lab=enb2}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l68 lab=vdd}
T {NAND pull-up, minimum logic size} 1640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M18 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l69 lab=tsel2}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l71 lab=enb2}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l72 lab=vdd}
T {NAND pull-up, minimum logic size} 1840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l73 lab=ten}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l75 lab=enb2}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l76 lab=mid2}
T {NAND stack, minimum logic size} 1640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l77 lab=tsel2}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l79 lab=mid2}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l80 lab=vss}
T {NAND stack, minimum logic size} 1640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M21 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l81 lab=enb2}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l83 lab=en2}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l84 lab=vdd}
T {inverter, drives one switch gate} 2040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l85 lab=enb2}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l87 lab=en2}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l88 lab=vss}
T {inverter, drives one switch gate} 2040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=M23 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l89 lab=en2}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l91 lab=src2}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l92 lab=atb}
T {switch, 0.3u gives 3x the on-current per leakage of 0.13u and keeps Ron under 5k at ss -20 C} 1840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=M24 l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l93 lab=enb2}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l95 lab=src2}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l96 lab=atb}
T {switch, twice the NMOS for hole mobility, 0.3u cuts its leakage 10x against 0.13u} 2040 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M25 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l97 lab=ten}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l99 lab=enb3}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l100 lab=vdd}
T {NAND pull-up, minimum logic size} 2440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M26 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l101 lab=tsel3}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l103 lab=enb3}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l104 lab=vdd}
T {NAND pull-up, minimum logic size} 2640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l105 lab=ten}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l107 lab=enb3}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l108 lab=mid3}
T {NAND stack, minimum logic size} 2440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l109 lab=tsel3}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l111 lab=mid3}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l112 lab=vss}
T {NAND stack, minimum logic size} 2440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M29 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l113 lab=enb3}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l115 lab=en3}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l116 lab=vdd}
T {inverter, drives one switch gate} 2840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l117 lab=enb3}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l119 lab=en3}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l120 lab=vss}
T {inverter, drives one switch gate} 2840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 500 0 0 {name=M31 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l121 lab=en3}
C {devices/lab_pin.sym} 2620 500 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 2620 470 0 0 {name=l123 lab=src3}
C {devices/lab_pin.sym} 2620 530 0 0 {name=l124 lab=atb}
T {switch, 0.3u gives 3x the on-current per leakage of 0.13u and keeps Ron under 5k at ss -20 C} 2640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 500 0 0 {name=M32 l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l125 lab=enb3}
C {devices/lab_pin.sym} 2820 500 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l127 lab=src3}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l128 lab=atb}
T {switch, twice the NMOS for hole mobility, 0.3u cuts its leakage 10x against 0.13u} 2840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=M33 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l129 lab=ten}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l131 lab=enb4}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l132 lab=vdd}
T {NAND pull-up, minimum logic size} 3240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=M34 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l133 lab=tsel4}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l135 lab=enb4}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l136 lab=vdd}
T {NAND pull-up, minimum logic size} 3440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l137 lab=ten}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 3220 170 0 0 {name=l139 lab=enb4}
C {devices/lab_pin.sym} 3220 230 0 0 {name=l140 lab=mid4}
T {NAND stack, minimum logic size} 3240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l141 lab=tsel4}
C {devices/lab_pin.sym} 3220 300 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 3220 270 0 0 {name=l143 lab=mid4}
C {devices/lab_pin.sym} 3220 330 0 0 {name=l144 lab=vss}
T {NAND stack, minimum logic size} 3240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=M37 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l145 lab=enb4}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l147 lab=en4}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l148 lab=vdd}
T {inverter, drives one switch gate} 3640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l149 lab=enb4}
C {devices/lab_pin.sym} 3620 200 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 3620 170 0 0 {name=l151 lab=en4}
C {devices/lab_pin.sym} 3620 230 0 0 {name=l152 lab=vss}
T {inverter, drives one switch gate} 3640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 500 0 0 {name=M39 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 500 0 0 {name=l153 lab=en4}
C {devices/lab_pin.sym} 3420 500 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 3420 470 0 0 {name=l155 lab=src4}
C {devices/lab_pin.sym} 3420 530 0 0 {name=l156 lab=atb}
T {switch, 0.3u gives 3x the on-current per leakage of 0.13u and keeps Ron under 5k at ss -20 C} 3440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 500 0 0 {name=M40 l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l157 lab=enb4}
C {devices/lab_pin.sym} 3620 500 0 0 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 3620 530 0 0 {name=l159 lab=src4}
C {devices/lab_pin.sym} 3620 470 0 0 {name=l160 lab=atb}
T {switch, twice the NMOS for hole mobility, 0.3u cuts its leakage 10x against 0.13u} 3640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=M41 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l161 lab=ten}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l163 lab=enb5}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l164 lab=vdd}
T {NAND pull-up, minimum logic size} 4040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=M42 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l165 lab=tsel5}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l167 lab=enb5}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l168 lab=vdd}
T {NAND pull-up, minimum logic size} 4240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 200 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l169 lab=ten}
C {devices/lab_pin.sym} 4020 200 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 4020 170 0 0 {name=l171 lab=enb5}
C {devices/lab_pin.sym} 4020 230 0 0 {name=l172 lab=mid5}
T {NAND stack, minimum logic size} 4040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 300 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l173 lab=tsel5}
C {devices/lab_pin.sym} 4020 300 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 4020 270 0 0 {name=l175 lab=mid5}
C {devices/lab_pin.sym} 4020 330 0 0 {name=l176 lab=vss}
T {NAND stack, minimum logic size} 4040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=M45 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l177 lab=enb5}
C {devices/lab_pin.sym} 4420 0 0 0 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 4420 30 0 0 {name=l179 lab=en5}
C {devices/lab_pin.sym} 4420 -30 0 0 {name=l180 lab=vdd}
T {inverter, drives one switch gate} 4440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 200 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4380 200 0 0 {name=l181 lab=enb5}
C {devices/lab_pin.sym} 4420 200 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 4420 170 0 0 {name=l183 lab=en5}
C {devices/lab_pin.sym} 4420 230 0 0 {name=l184 lab=vss}
T {inverter, drives one switch gate} 4440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 500 0 0 {name=M47 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 500 0 0 {name=l185 lab=en5}
C {devices/lab_pin.sym} 4220 500 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 4220 470 0 0 {name=l187 lab=src5}
C {devices/lab_pin.sym} 4220 530 0 0 {name=l188 lab=atb}
T {switch, 0.3u gives 3x the on-current per leakage of 0.13u and keeps Ron under 5k at ss -20 C} 4240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 500 0 0 {name=M48 l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4380 500 0 0 {name=l189 lab=enb5}
C {devices/lab_pin.sym} 4420 500 0 0 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 4420 530 0 0 {name=l191 lab=src5}
C {devices/lab_pin.sym} 4420 470 0 0 {name=l192 lab=atb}
T {switch, twice the NMOS for hole mobility, 0.3u cuts its leakage 10x against 0.13u} 4440 480 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p193 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p194 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p195 lab=ten}
C {devices/ipin.sym} -400 -340 0 0 {name=p196 lab=tsel0}
C {devices/ipin.sym} -400 -320 0 0 {name=p197 lab=tsel1}
C {devices/ipin.sym} -400 -300 0 0 {name=p198 lab=tsel2}
C {devices/ipin.sym} -400 -280 0 0 {name=p199 lab=tsel3}
C {devices/ipin.sym} -400 -260 0 0 {name=p200 lab=tsel4}
C {devices/ipin.sym} -400 -240 0 0 {name=p201 lab=tsel5}
C {devices/ipin.sym} -400 -220 0 0 {name=p202 lab=src0}
C {devices/ipin.sym} -400 -200 0 0 {name=p203 lab=src1}
C {devices/ipin.sym} -400 -180 0 0 {name=p204 lab=src2}
C {devices/ipin.sym} -400 -160 0 0 {name=p205 lab=src3}
C {devices/ipin.sym} -400 -140 0 0 {name=p206 lab=src4}
C {devices/ipin.sym} -400 -120 0 0 {name=p207 lab=src5}
C {devices/opin.sym} -400 -100 0 0 {name=p208 lab=atb}
