v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: constant-gm reference, CG servo and replica biases} 0 -620 0 0 0.4 0.4 {}
T {Every mirror finger is 5 um x 1 um at 7.75 uA (one sixteenth of MN1's current), and every
PMOS leg sits under a cascode at vcp of the same density, so each leg's mirror device has
exactly the Vds of MP2 and the ratios hold from 1.08 to 1.32 V.} 0 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=vb_cg}
C {devices/opin.sym} -600 -340 0 0 {name=p4 lab=vb_cs}
C {devices/opin.sym} -600 -320 0 0 {name=p5 lab=vb_cas}
C {devices/opin.sym} -600 -300 0 0 {name=p6 lab=vb_tail}
C {devices/opin.sym} -600 -280 0 0 {name=p7 lab=vb_fol}
C {devices/opin.sym} -600 -260 0 0 {name=p8 lab=ib_det}
C {devices/opin.sym} -600 -240 0 0 {name=p9 lab=mon_bias}
C {devices/ipin.sym} -600 -220 0 0 {name=p10 lab=cg_dc}
T {reference} 0 -180 0 0 0.3 0.3 {}
T {MP2: diode side of the mirror, 62 uA in eight fingers.
Its gate p1 feeds every leg of the cell.} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP2 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=p1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=p2s}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {MP2C: cascode at vcp, with the diode taken at its drain} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MP2C l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=p2s}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=vcp}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=p1}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=vdd}
T {MN2C: cascode of MN2, 2 um long for gain.
p1 follows the supply, d2 does not.} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN2C l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=p1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=g2}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=d2}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
T {MN2: 64 CG fingers in 16 units at 1/16 of MN1's density (half its current),
so about 0.17 V falls across R_B. Each unit draws its own length spread.} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 600 0 0 {name=MN2[15:0] l=0.13u w=8u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 lab=d2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 lab=nr}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=vss}
T {R_B about 2.66 kohm: 124 uA in MN1 at typical. gm of a CG finger
at MN1's density then tracks 1/R_B.} 60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 850 0 0 {name=RB w=1e-6 l=10.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 820 0 0 {name=l17 lab=nr}
C {devices/lab_pin.sym} 0 880 0 0 {name=l18 lab=vss}
T {MP1: 16 fingers, twice MP2} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP1 l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l20 lab=p1}
C {devices/lab_pin.sym} 720 30 0 0 {name=l21 lab=p1s}
C {devices/lab_pin.sym} 720 0 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 150 0 0 {name=MP1C l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 0 {name=l23 lab=p1s}
C {devices/lab_pin.sym} 680 150 0 0 {name=l24 lab=vcp}
C {devices/lab_pin.sym} 720 180 0 0 {name=l25 lab=n1}
C {devices/lab_pin.sym} 720 150 0 0 {name=l26 lab=vdd}
T {MN1C: as MN2C at twice the width, so d1 and d2 sit alike} 760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MN1C l=2u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l27 lab=n1}
C {devices/lab_pin.sym} 680 400 0 0 {name=l28 lab=g1}
C {devices/lab_pin.sym} 720 430 0 0 {name=l29 lab=d1}
C {devices/lab_pin.sym} 720 400 0 0 {name=l30 lab=vss}
T {MN1: four CG fingers as four units at 31 uA each, the CG's density.
More would cost 62 uA a finger; these four set a 3% spread of the reference.} 760 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 700 600 0 0 {name=MN1[3:0] l=0.13u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l31 lab=d1}
C {devices/lab_pin.sym} 680 600 0 0 {name=l32 lab=n1}
C {devices/lab_pin.sym} 720 630 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 720 600 0 0 {name=l34 lab=vss}
T {regulated cascodes} 1400 -180 0 0 0.3 0.3 {}
T {d1 and d2 are held at one Vgs of MA,
because the reference moves 1% per 10 mV of MN2's Vds} 1400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPA1 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l36 lab=p1}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l37 lab=g1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l38 lab=vdd}
T {MA1, MA2: 6 um x 2 um at 7.75 uA, about 0.33 V of Vgs,
which leaves MN2 0.16 V above R_B} 1400 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MA1 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l39 lab=g1}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l40 lab=d1}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPA2 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l44 lab=p1}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l45 lab=g2}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=MA2 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l47 lab=g2}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l48 lab=d2}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l50 lab=vss}
T {cascode bias} 1400 330 0 0 0.3 0.3 {}
T {MPCP: a fifth of a finger, so vcp sits about 0.75 V below vdd
and leaves 0.2 V on each mirror device} 1460 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 450 0 0 {name=MPCP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l52 lab=vcp}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l53 lab=vcp}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l54 lab=vdd}
T {R_CP about 50 kohm, 5 to 13 uA. A resistor and not a mirror leg:
a cascoded leg would wait for vcp, and the cell did not start.} 1460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RCP w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l55 lab=vcp}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l56 lab=vss}
T {start-up} 1400 730 0 0 0.3 0.3 {}
T {MS3: weak pull-up, about 1 uA once running} 1460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 850 0 0 {name=MS3 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 820 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1380 850 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l59 lab=su}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l60 lab=vdd}
T {MS2: pulls su low once the mirror conducts} 1460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l61 lab=su}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l62 lab=sd}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l64 lab=vss}
T {MS1: pulls p1 low while the reference is off} 1460 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1150 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1120 0 0 {name=l65 lab=p1}
C {devices/lab_pin.sym} 1380 1150 0 0 {name=l66 lab=su}
C {devices/lab_pin.sym} 1420 1180 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1420 1150 0 0 {name=l68 lab=vss}
T {MS4, MS5: sd rises only when p1 draws current. Sensing n1 failed on a 100 us ramp,
where n1 floated up with both cascodes off and the kick never came.} 1460 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MS4 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l250 lab=p1}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l251 lab=sd}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1450 0 0 {name=MS5 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1420 0 0 {name=l253 lab=sd}
C {devices/lab_pin.sym} 1380 1450 0 0 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 1420 1480 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1420 1450 0 0 {name=l256 lab=vss}
T {CG servo} 2400 -180 0 0 0.3 0.3 {}
T {The OTA holds cg_dc, the CG drain, at Y = vdd - I_x R_x,
so I_CG R_CG = I_x R_x at every supply and corner.} 2400 -120 0 0 0.2 0.2 {}
T {MPX: I_x = 38.75 uA, five fingers} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPX l=1u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l70 lab=p1}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l71 lab=px}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 150 0 0 {name=MPXC l=1u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l73 lab=px}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l74 lab=vcp}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l75 lab=xg}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l76 lab=vdd}
T {MNXDC: cascode of the diode side, xd near 0.25 V} 2460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MNXDC l=2u w=25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l77 lab=xg}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l78 lab=g1}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l79 lab=xd}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l80 lab=vss}
T {MNXD, MNX: 10 um x 4 um, 40 um2 each for a 0.6 mV Vt spread} 2460 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 550 0 0 {name=MNXD l=8u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 520 0 0 {name=l81 lab=xd}
C {devices/lab_pin.sym} 2380 550 0 0 {name=l82 lab=xg}
C {devices/lab_pin.sym} 2420 580 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2420 550 0 0 {name=l84 lab=vss}
T {R_x 18.8 kohm, about 46 x R_CG, 1 um wide: 0.73 V at I_x, 1.80 mA in the CG.
15% above the match's own need, for the noise figure at slow_hot.} 3160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 0 0 0 {name=RX w=1e-6 l=72.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3100 -30 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 3100 30 0 0 {name=l86 lab=y}
T {MNXC: wide cascode of the sink, Vdsat near 0.1 V, as Y falls to 0.33 V at slow_hot} 3160 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 150 0 0 {name=MNXC l=1u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 120 0 0 {name=l87 lab=y}
C {devices/lab_pin.sym} 3080 150 0 0 {name=l88 lab=gx}
C {devices/lab_pin.sym} 3120 180 0 0 {name=l89 lab=xs}
C {devices/lab_pin.sym} 3120 150 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 300 0 0 {name=MNX l=8u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 270 0 0 {name=l91 lab=xs}
C {devices/lab_pin.sym} 3080 300 0 0 {name=l92 lab=xg}
C {devices/lab_pin.sym} 3120 330 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 3120 300 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 450 0 0 {name=MPAX l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 420 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 3080 450 0 0 {name=l96 lab=p1}
C {devices/lab_pin.sym} 3120 480 0 0 {name=l97 lab=gx}
C {devices/lab_pin.sym} 3120 450 0 0 {name=l98 lab=vdd}
T {MAX: 48 um x 0.5 um in weak inversion, so xs sits at 0.20 V at slow_hot} 3160 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 600 0 0 {name=MAX l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 570 0 0 {name=l99 lab=gx}
C {devices/lab_pin.sym} 3080 600 0 0 {name=l100 lab=xs}
C {devices/lab_pin.sym} 3120 630 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 3120 600 0 0 {name=l102 lab=vss}
T {OTA tail about 2 uA} 2460 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 750 0 0 {name=MPOT l=1u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l104 lab=p1}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l105 lab=ot}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l106 lab=vdd}
T {degeneration about 60 kohm a side: cuts the pair's gm to 10 uS
without cutting its current, so the loop slews at 0.17 V/us} 2460 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 900 0 0 {name=RS1 w=0.5e-6 l=116e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l107 lab=ot}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l108 lab=s1}
C {sg13g2_pr/rppd.sym} 3100 900 0 0 {name=RS2 w=0.5e-6 l=116e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3100 870 0 0 {name=l109 lab=ot}
C {devices/lab_pin.sym} 3100 930 0 0 {name=l110 lab=s2}
T {input pair: 40 um x 1 um at 1 uA, weak inversion for the
0.45 to 0.75 V common mode. cg_dc drives the diode side.} 2460 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1050 0 0 {name=MPI1 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1020 0 0 {name=l111 lab=s1}
C {devices/lab_pin.sym} 2380 1050 0 0 {name=l112 lab=cg_dc}
C {devices/lab_pin.sym} 2420 1080 0 0 {name=l113 lab=od}
C {devices/lab_pin.sym} 2420 1050 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1050 0 0 {name=MPI2 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 1020 0 0 {name=l115 lab=s2}
C {devices/lab_pin.sym} 3080 1050 0 0 {name=l116 lab=y}
C {devices/lab_pin.sym} 3120 1080 0 0 {name=l117 lab=oa}
C {devices/lab_pin.sym} 3120 1050 0 0 {name=l118 lab=vdd}
T {load 1 um x 8 um: od sits near oa, which keeps the systematic offset near 3 mV} 2460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MNL1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l119 lab=od}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l120 lab=od}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1200 0 0 {name=MNL2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 1170 0 0 {name=l123 lab=oa}
C {devices/lab_pin.sym} 3080 1200 0 0 {name=l124 lab=od}
C {devices/lab_pin.sym} 3120 1230 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 3120 1200 0 0 {name=l126 lab=vss}
T {CG servo wake-up} 2400 1330 0 0 0.3 0.3 {}
T {While the OTA slews vb_cg up (supply ramp or bias release), MPI1 carries almost nothing and od
falls. MNWS, twice MNL1, then sinks less than MPWR's 0.8 uA, ws rises, MNWG pulls wg low and
MPWI adds one mirror finger, 7.75 uA, to the OTA's 2 uA into oa: vb_cg reaches its level in 1 us
instead of 4 us. Four fingers overshot by 0.3 V, which the OTA then took 1.5 us to slew back.
Off whenever MPI1 carries more than 0.4 uA, which covers normal operation.} 2400 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1550 0 0 {name=MPWR l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1520 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 2380 1550 0 0 {name=l282 lab=p1}
C {devices/lab_pin.sym} 2420 1580 0 0 {name=l283 lab=ws}
C {devices/lab_pin.sym} 2420 1550 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1700 0 0 {name=MNWS l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1670 0 0 {name=l285 lab=ws}
C {devices/lab_pin.sym} 2380 1700 0 0 {name=l286 lab=od}
C {devices/lab_pin.sym} 2420 1730 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 2420 1700 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1550 0 0 {name=MPWU l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 1520 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 3080 1550 0 0 {name=l290 lab=p1}
C {devices/lab_pin.sym} 3120 1580 0 0 {name=l291 lab=wg}
C {devices/lab_pin.sym} 3120 1550 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1700 0 0 {name=MNWG l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 1670 0 0 {name=l293 lab=wg}
C {devices/lab_pin.sym} 3080 1700 0 0 {name=l294 lab=ws}
C {devices/lab_pin.sym} 3120 1730 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 3120 1700 0 0 {name=l296 lab=vss}
T {MPWB: one mirror finger behind the switch MPWI} 3760 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1550 0 0 {name=MPWB l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 1520 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 3680 1550 0 0 {name=l298 lab=p1}
C {devices/lab_pin.sym} 3720 1580 0 0 {name=l299 lab=wb}
C {devices/lab_pin.sym} 3720 1550 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1700 0 0 {name=MPWI l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 1670 0 0 {name=l301 lab=wb}
C {devices/lab_pin.sym} 3680 1700 0 0 {name=l302 lab=wg}
C {devices/lab_pin.sym} 3720 1730 0 0 {name=l303 lab=oa}
C {devices/lab_pin.sym} 3720 1700 0 0 {name=l304 lab=vdd}
T {C_C 10 pF: dominant pole of the loop. Unity gain at 0.36 to 0.66 MHz,
phase margin 73 to 77 degrees over the corners, below the 4 MHz of the 20 kohm
and 2 pF filter and the 13 MHz of the CG's gate filter.} 3760 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 1200 0 0 {name=CC model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 1170 0 0 {name=l127 lab=oa}
C {devices/lab_pin.sym} 3700 1230 0 0 {name=l128 lab=vss}
T {vb_cg filter, 20 kohm and 2 pF} 3760 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 900 0 0 {name=RCG w=0.5e-6 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3700 870 0 0 {name=l129 lab=oa}
C {devices/lab_pin.sym} 3700 930 0 0 {name=l130 lab=vb_cg}
C {sg13g2_pr/cap_cmim.sym} 3700 1050 0 0 {name=CCG model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 1020 0 0 {name=l131 lab=vb_cg}
C {devices/lab_pin.sym} 3700 1080 0 0 {name=l132 lab=vss}
T {CS and cascode replica} 4400 -180 0 0 0.3 0.3 {}
T {Five CS fingers under three cascode fingers, against the core's 200 to 160. The leg feeds
the CS gate, so its current source stays in saturation at 1.08 V.} 4400 -120 0 0 0.2 0.2 {}
T {MPCS: 22 fingers of 5.03 um, 172 uA, 6.7 mA in the CS device at typical} 4460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=MPCS l=1u w=110.66u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 -30 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l134 lab=p1}
C {devices/lab_pin.sym} 4420 30 0 0 {name=l135 lab=pcs}
C {devices/lab_pin.sym} 4420 0 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 150 0 0 {name=MPCSC l=1u w=110.66u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 120 0 0 {name=l137 lab=pcs}
C {devices/lab_pin.sym} 4380 150 0 0 {name=l138 lab=vcp}
C {devices/lab_pin.sym} 4420 180 0 0 {name=l139 lab=nb}
C {devices/lab_pin.sym} 4420 150 0 0 {name=l140 lab=vdd}
T {cascode replica: three units, gate at the vb_cas leg} 4460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4400 400 0 0 {name=MRCAS[2:0] l=0.13u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 370 0 0 {name=l141 lab=nb}
C {devices/lab_pin.sym} 4380 400 0 0 {name=l142 lab=vb_casr}
C {devices/lab_pin.sym} 4420 430 0 0 {name=l143 lab=nx}
C {devices/lab_pin.sym} 4420 400 0 0 {name=l144 lab=vss}
T {CS replica: five units, 3% spread of the CS current} 4460 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4400 550 0 0 {name=MRCS[4:0] l=0.13u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 520 0 0 {name=l145 lab=nx}
C {devices/lab_pin.sym} 4380 550 0 0 {name=l146 lab=nb}
C {devices/lab_pin.sym} 4420 580 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 4420 550 0 0 {name=l148 lab=vss}
T {vb_cs filter} 4460 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4400 750 0 0 {name=RCS w=0.5e-6 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4400 720 0 0 {name=l149 lab=nb}
C {devices/lab_pin.sym} 4400 780 0 0 {name=l150 lab=vb_cs}
C {sg13g2_pr/cap_cmim.sym} 4400 900 0 0 {name=CCS model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4400 870 0 0 {name=l151 lab=vb_cs}
C {devices/lab_pin.sym} 4400 930 0 0 {name=l152 lab=vss}
T {vb_cas} 5100 -180 0 0 0.3 0.3 {}
T {a cascode finger at the cascode's density, its source on the R_U, R_M divider} 5100 -120 0 0 0.2 0.2 {}
T {MPCA: seven fingers, 54 uA, above a core cascode finger's 44 uA} 5160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 0 0 0 {name=MPCA l=1u w=35u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 -30 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l154 lab=p1}
C {devices/lab_pin.sym} 5120 30 0 0 {name=l155 lab=pca}
C {devices/lab_pin.sym} 5120 0 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 150 0 0 {name=MPCAC l=1u w=35u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 120 0 0 {name=l157 lab=pca}
C {devices/lab_pin.sym} 5080 150 0 0 {name=l158 lab=vcp}
C {devices/lab_pin.sym} 5120 180 0 0 {name=l159 lab=cd}
C {devices/lab_pin.sym} 5120 150 0 0 {name=l160 lab=vdd}
T {MCC: holds the replica's drain a fixed step below its gate,
whatever MSC's current} 5160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 400 0 0 {name=MCC l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 370 0 0 {name=l161 lab=cd}
C {devices/lab_pin.sym} 5080 400 0 0 {name=l162 lab=vb_casr}
C {devices/lab_pin.sym} 5120 430 0 0 {name=l163 lab=cdc}
C {devices/lab_pin.sym} 5120 400 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5100 550 0 0 {name=MRCD l=0.13u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 520 0 0 {name=l165 lab=cdc}
C {devices/lab_pin.sym} 5080 550 0 0 {name=l166 lab=vb_casr}
C {devices/lab_pin.sym} 5120 580 0 0 {name=l167 lab=sm}
C {devices/lab_pin.sym} 5120 550 0 0 {name=l168 lab=vss}
T {R_U and R_M about 9.1 and 11.7 kohm, and MNS sinking 122 uA: mid = 0.55 vdd - 0.32 V (typical), so the
CS and cascode share what the load leaves. At 1.08 V a larger CS drop (bcs, ff, hot) moves mid down with it.} 5160 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5100 850 0 0 {name=RU w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5100 820 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 5100 880 0 0 {name=l264 lab=sm}
C {sg13g2_pr/rppd.sym} 5100 700 0 0 {name=RM w=0.5e-6 l=22.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5100 670 0 0 {name=l169 lab=sm}
C {devices/lab_pin.sym} 5100 730 0 0 {name=l170 lab=vss}
T {MNS: 126 um x 4 um off a diode of 38.75 uA, low Vdsat and 0.3 mV of Vt spread} 5160 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1000 0 0 {name=MNS l=4u w=126u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 970 0 0 {name=l265 lab=sm}
C {devices/lab_pin.sym} 5080 1000 0 0 {name=l266 lab=nd}
C {devices/lab_pin.sym} 5120 1030 0 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} 5120 1000 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 1000 0 0 {name=MPND l=1u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 970 0 0 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 5680 1000 0 0 {name=l270 lab=p1}
C {devices/lab_pin.sym} 5720 1030 0 0 {name=l271 lab=pnd}
C {devices/lab_pin.sym} 5720 1000 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 1150 0 0 {name=MPNDC l=1u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 1120 0 0 {name=l273 lab=pnd}
C {devices/lab_pin.sym} 5680 1150 0 0 {name=l274 lab=vcp}
C {devices/lab_pin.sym} 5720 1180 0 0 {name=l275 lab=nd}
C {devices/lab_pin.sym} 5720 1150 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 1300 0 0 {name=MND l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 1270 0 0 {name=l277 lab=nd}
C {devices/lab_pin.sym} 5680 1300 0 0 {name=l278 lab=nd}
C {devices/lab_pin.sym} 5720 1330 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 5720 1300 0 0 {name=l280 lab=vss}
T {MSC: level shift up from cd to the gate, so that no current source
has to work 0.1 V below vdd at 1.08 V} 5760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 400 0 0 {name=MSC l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 370 0 0 {name=l171 lab=vb_casr}
C {devices/lab_pin.sym} 5680 400 0 0 {name=l172 lab=cd}
C {devices/lab_pin.sym} 5720 430 0 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 5720 400 0 0 {name=l174 lab=vdd}
T {MPCU: pull-up of the gate, one finger} 5760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 250 0 0 {name=MPCU l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 220 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 5680 250 0 0 {name=l176 lab=p1}
C {devices/lab_pin.sym} 5720 280 0 0 {name=l177 lab=vb_casr}
C {devices/lab_pin.sym} 5720 250 0 0 {name=l178 lab=vdd}
T {vb_cas filter} 5760 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5700 700 0 0 {name=RCAS w=0.5e-6 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5700 670 0 0 {name=l179 lab=vb_casr}
C {devices/lab_pin.sym} 5700 730 0 0 {name=l180 lab=vb_cas}
C {sg13g2_pr/cap_cmim.sym} 5700 850 0 0 {name=CCAS model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5700 820 0 0 {name=l181 lab=vb_cas}
C {devices/lab_pin.sym} 5700 880 0 0 {name=l182 lab=vss}
T {tail replica} 6400 -180 0 0 0.3 0.3 {}
T {A 1:50 slice of one output: MTC is a follower finger at the followers' density with its gate
at vfg, so dt sits at the output level and MRT runs at the tails' own Vds.} 6400 -120 0 0 0.2 0.2 {}
T {MPT: nine fingers, 70 uA, a fiftieth of 3.5 mA} 6460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 0 0 0 {name=MPT l=1u w=45u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6420 -30 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 6380 0 0 0 {name=l184 lab=p1}
C {devices/lab_pin.sym} 6420 30 0 0 {name=l185 lab=pt}
C {devices/lab_pin.sym} 6420 0 0 0 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 150 0 0 {name=MPTC l=1u w=45u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6420 120 0 0 {name=l187 lab=pt}
C {devices/lab_pin.sym} 6380 150 0 0 {name=l188 lab=vcp}
C {devices/lab_pin.sym} 6420 180 0 0 {name=l189 lab=dtg}
C {devices/lab_pin.sym} 6420 150 0 0 {name=l190 lab=vdd}
T {MTC: 2.6 um, 30% wider than MRF, because its drain sits near 0.7 V and not at vdd
like the followers' (DIBL); dt then tracks outp within 15 mV over the corners} 6460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6400 250 0 0 {name=MTC l=0.13u w=2.6u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 6420 220 0 0 {name=l257 lab=dtg}
C {devices/lab_pin.sym} 6380 250 0 0 {name=l258 lab=vfg}
C {devices/lab_pin.sym} 6420 280 0 0 {name=l259 lab=dt}
C {devices/lab_pin.sym} 6420 250 0 0 {name=l260 lab=vss}
T {MRT: three 1.6 um x 0.26 um fingers, a fiftieth of the 240 um tails, as three
instances so that each draws its own length spread} 6460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 400 0 0 {name=MRT[2:0] l=0.26u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6420 370 0 0 {name=l191 lab=dt}
C {devices/lab_pin.sym} 6380 400 0 0 {name=l192 lab=dtg}
C {devices/lab_pin.sym} 6420 430 0 0 {name=l193 lab=nt}
C {devices/lab_pin.sym} 6420 400 0 0 {name=l194 lab=vss}
T {RT1, RT2: 0.6 um x 0.7 um each, the tails' 15 um x 0.7 um resistor cut in 25,
so body and heads scale alike and the 1:50 holds at every corner} 6460 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6400 550 0 0 {name=RT1 w=0.6e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6400 520 0 0 {name=l195 lab=nt}
C {devices/lab_pin.sym} 6400 580 0 0 {name=l196 lab=nt2}
C {sg13g2_pr/rppd.sym} 6600 550 0 0 {name=RT2 w=0.6e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6600 520 0 0 {name=l261 lab=nt2}
C {devices/lab_pin.sym} 6600 580 0 0 {name=l262 lab=vss}
T {vb_tail filter} 6460 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6400 700 0 0 {name=RTF w=0.5e-6 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6400 670 0 0 {name=l197 lab=dtg}
C {devices/lab_pin.sym} 6400 730 0 0 {name=l198 lab=vb_tail}
C {sg13g2_pr/cap_cmim.sym} 6400 850 0 0 {name=CTF model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 6400 820 0 0 {name=l199 lab=vb_tail}
C {devices/lab_pin.sym} 6400 880 0 0 {name=l200 lab=vss}
T {follower replica} 7100 -180 0 0 0.3 0.3 {}
T {one follower finger at 70 uA, the followers' density} 7100 -120 0 0 0.2 0.2 {}
T {MPF: nine fingers, 70 uA} 7160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 0 0 0 {name=MPF l=1u w=45u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7120 -30 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 7080 0 0 0 {name=l202 lab=p1}
C {devices/lab_pin.sym} 7120 30 0 0 {name=l203 lab=pf}
C {devices/lab_pin.sym} 7120 0 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 150 0 0 {name=MPFC l=1u w=45u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7120 120 0 0 {name=l205 lab=pf}
C {devices/lab_pin.sym} 7080 150 0 0 {name=l206 lab=vcp}
C {devices/lab_pin.sym} 7120 180 0 0 {name=l207 lab=fd}
C {devices/lab_pin.sym} 7120 150 0 0 {name=l208 lab=vdd}
T {MFC: as MCC} 7160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 400 0 0 {name=MFC l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7120 370 0 0 {name=l209 lab=fd}
C {devices/lab_pin.sym} 7080 400 0 0 {name=l210 lab=vfg}
C {devices/lab_pin.sym} 7120 430 0 0 {name=l211 lab=fdc}
C {devices/lab_pin.sym} 7120 400 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7100 550 0 0 {name=MRF l=0.13u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 7120 520 0 0 {name=l213 lab=fdc}
C {devices/lab_pin.sym} 7080 550 0 0 {name=l214 lab=vfg}
C {devices/lab_pin.sym} 7120 580 0 0 {name=l215 lab=sf}
C {devices/lab_pin.sym} 7120 550 0 0 {name=l216 lab=vss}
T {R_F about 3.4 kohm: outp at 0.28 V, which leaves vb_fol 0.1 V below vdd at slow_hot
with the tails 8 mV above Vdsat} 7160 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7100 700 0 0 {name=RF w=0.5e-6 l=6.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 7100 670 0 0 {name=l217 lab=sf}
C {devices/lab_pin.sym} 7100 730 0 0 {name=l218 lab=vss}
T {MSF: level shift up to the gate, as MSC} 7760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7700 400 0 0 {name=MSF l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7720 370 0 0 {name=l219 lab=vfg}
C {devices/lab_pin.sym} 7680 400 0 0 {name=l220 lab=fd}
C {devices/lab_pin.sym} 7720 430 0 0 {name=l221 lab=vss}
C {devices/lab_pin.sym} 7720 400 0 0 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7700 250 0 0 {name=MPFU l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7720 220 0 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 7680 250 0 0 {name=l224 lab=p1}
C {devices/lab_pin.sym} 7720 280 0 0 {name=l225 lab=vfg}
C {devices/lab_pin.sym} 7720 250 0 0 {name=l226 lab=vdd}
T {vb_fol filter} 7760 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7700 700 0 0 {name=RFF w=0.5e-6 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 7700 670 0 0 {name=l227 lab=vfg}
C {devices/lab_pin.sym} 7700 730 0 0 {name=l228 lab=vb_fol}
C {sg13g2_pr/cap_cmim.sym} 7700 850 0 0 {name=CFF model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7700 820 0 0 {name=l229 lab=vb_fol}
C {devices/lab_pin.sym} 7700 880 0 0 {name=l230 lab=vss}
T {detector current and monitor} 8400 -180 0 0 0.3 0.3 {}
T {gate filter of the detector source, 20 kohm and 1 pF} 8460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 8400 0 0 0 {name=RDET w=0.5e-6 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 8400 -30 0 0 {name=l231 lab=p1}
C {devices/lab_pin.sym} 8400 30 0 0 {name=l232 lab=pdet}
C {sg13g2_pr/cap_cmim.sym} 8400 150 0 0 {name=CDET model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 8400 120 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 8400 180 0 0 {name=l234 lab=pdet}
T {MPDET: 10 uA into the detector's bias diode} 8460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 400 0 0 {name=MPDET l=1u w=6.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 8420 370 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 8380 400 0 0 {name=l236 lab=pdet}
C {devices/lab_pin.sym} 8420 430 0 0 {name=l237 lab=ib_det}
C {devices/lab_pin.sym} 8420 400 0 0 {name=l238 lab=vdd}
T {monitor: a copy of the reference current, 16 uA, in a diode of its own. A plain
finger, because the RF model's diode stopped the function bench's trap integration
when the bus switched onto it.} 8460 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 550 0 0 {name=MPMON l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 8420 520 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 8380 550 0 0 {name=l240 lab=p1}
C {devices/lab_pin.sym} 8420 580 0 0 {name=l241 lab=dm}
C {devices/lab_pin.sym} 8420 550 0 0 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 700 0 0 {name=MNMON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 8420 670 0 0 {name=l243 lab=dm}
C {devices/lab_pin.sym} 8380 700 0 0 {name=l244 lab=dm}
C {devices/lab_pin.sym} 8420 730 0 0 {name=l245 lab=vss}
C {devices/lab_pin.sym} 8420 700 0 0 {name=l246 lab=vss}
T {monitor isolation 20 kohm: no node of the reference reaches the bus} 8460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 8400 850 0 0 {name=RMON w=0.5e-6 l=38.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 8400 820 0 0 {name=l247 lab=dm}
C {devices/lab_pin.sym} 8400 880 0 0 {name=l248 lab=mon_bias}
