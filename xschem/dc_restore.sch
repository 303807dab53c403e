v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DC restore: an NMOS sink at IN takes the average photocurrent, driven by a slow two-stage integrator that holds IN a few mV above V_B, fast while RST_N is low, frozen while CAL_ON is high} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=VB}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=IB}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=RST_N}
C {ipin.sym} -200 -140 0 0 {name=p5 lab=CAL_ON}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA reference} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA into the PMOS reference} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=PD}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPD l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS reference} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=PD}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=PD}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPS l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 uA back into an NMOS reference} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=PD}
C {lab_pin.sym} 920 -30 0 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=ND}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MND l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS reference for the tail} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=ND}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 lab=ND}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MTS l=43u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 3 nA, sets the slow loop near 2 kHz at 50 uA} 1540 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=ND}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 lab=TAIL}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MTF l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 uA more in reset, a loop near 0.5 MHz} 1840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=IB}
C {lab_pin.sym} 1820 -30 0 1 {name=l26 lab=FS}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MFS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast tail on in reset} 2140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=RSTH}
C {lab_pin.sym} 2120 -30 0 1 {name=l30 lab=FS}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MA l=1u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {V_B side, 8 fingers against 4, so the loop leaves nU_T ln 2 over R_in at IN, about 1 uA at -40 C, where the input stage keeps its THD} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=VB}
C {lab_pin.sym} 20 270 0 1 {name=l34 lab=DA}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MB l=1u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IN side, 2 um2 of gate keeps the load on IN small} 340 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 300 0 0 {name=l37 lab=IN}
C {lab_pin.sym} 320 270 0 1 {name=l38 lab=OO}
C {lab_pin.sym} 320 330 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 320 300 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MLA l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, 0.5/8 um for matching at nA} 640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 300 0 0 {name=l41 lab=DA}
C {lab_pin.sym} 620 270 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 620 330 0 1 {name=l43 lab=DA}
C {lab_pin.sym} 620 300 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MLB l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, matches MLA} 940 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 300 0 0 {name=l45 lab=DA}
C {lab_pin.sym} 920 270 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 920 330 0 1 {name=l47 lab=OO}
C {lab_pin.sym} 920 300 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MLAR l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset mirror beside MLA, carries the fast tail} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 300 0 0 {name=l49 lab=DA}
C {lab_pin.sym} 1220 270 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 1220 330 0 1 {name=l51 lab=DAR}
C {lab_pin.sym} 1220 300 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MLBR l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset mirror beside MLB} 1540 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 300 0 0 {name=l53 lab=DA}
C {lab_pin.sym} 1520 270 0 1 {name=l54 lab=VDDA}
C {lab_pin.sym} 1520 330 0 1 {name=l55 lab=OOR}
C {lab_pin.sym} 1520 300 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MSRA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {joins MLAR in reset only} 1840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 300 0 0 {name=l57 lab=RSTL}
C {lab_pin.sym} 1820 270 0 1 {name=l58 lab=DAR}
C {lab_pin.sym} 1820 330 0 1 {name=l59 lab=DA}
C {lab_pin.sym} 1820 300 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MSRB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {joins MLBR in reset only} 2140 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 300 0 0 {name=l61 lab=RSTL}
C {lab_pin.sym} 2120 270 0 1 {name=l62 lab=OOR}
C {lab_pin.sym} 2120 330 0 1 {name=l63 lab=OO}
C {lab_pin.sym} 2120 300 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M2 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second stage, 1 uA, its V_SG matches MLA so the first stage sits balanced} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=OO}
C {lab_pin.sym} 20 570 0 1 {name=l66 lab=VDDA}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=VG}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=ML l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA load of the second stage} 340 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 600 0 0 {name=l69 lab=IB}
C {lab_pin.sym} 320 570 0 1 {name=l70 lab=VG}
C {lab_pin.sym} 320 630 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 320 600 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MLR l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA more in reset, pulls VG down fast} 640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 600 0 0 {name=l73 lab=IB}
C {lab_pin.sym} 620 570 0 1 {name=l74 lab=LR}
C {lab_pin.sym} 620 630 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 620 600 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MSL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {joins MLR in reset only} 940 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 600 0 0 {name=l77 lab=RSTH}
C {lab_pin.sym} 920 570 0 1 {name=l78 lab=LR}
C {lab_pin.sym} 920 630 0 1 {name=l79 lab=VG}
C {lab_pin.sym} 920 600 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RZ w=1e-6 l=100e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
T {27 kOhm, near 1 / gm of M2, puts the Miller zero in the left half plane} 1240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 0 {name=l81 lab=VG}
C {lab_pin.sym} 1200 630 0 0 {name=l82 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=CM model=cap_cmim w=180e-6 l=180e-6 m=1 spiceprefix=X}
T {48 pF Miller integrator, sets the crossover with the 3 nA tail} 1540 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 570 0 0 {name=l83 lab=OO}
C {lab_pin.sym} 1500 630 0 0 {name=l84 lab=VZ}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MHN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold switch, open while calibrating} 1840 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 600 0 0 {name=l85 lab=CALB}
C {lab_pin.sym} 1820 570 0 1 {name=l86 lab=VG}
C {lab_pin.sym} 1820 630 0 1 {name=l87 lab=VH}
C {lab_pin.sym} 1820 600 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold switch} 2140 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 600 0 0 {name=l89 lab=CALT}
C {lab_pin.sym} 2120 570 0 1 {name=l90 lab=VG}
C {lab_pin.sym} 2120 630 0 1 {name=l91 lab=VH}
C {lab_pin.sym} 2120 600 0 1 {name=l92 lab=VDDA}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=RF w=0.5e-6 l=200e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {540 kOhm gate filter, a pole near 80 kHz keeps the integrator noise off IN} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 0 {name=l93 lab=VH}
C {lab_pin.sym} 0 930 0 0 {name=l94 lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MRF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shorts RF in reset} 340 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 900 0 0 {name=l95 lab=RSTH}
C {lab_pin.sym} 320 870 0 1 {name=l96 lab=VH}
C {lab_pin.sym} 320 930 0 1 {name=l97 lab=G}
C {lab_pin.sym} 320 900 0 1 {name=l98 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=CF model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
T {3.7 pF, holds the sink gate while calibrating} 640 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 870 0 0 {name=l99 lab=G}
C {lab_pin.sym} 600 930 0 0 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MC l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink cascode, keeps R_in unloaded under light, 8 um of drain on IN} 940 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 900 0 0 {name=l101 lab=VC}
C {lab_pin.sym} 920 870 0 1 {name=l102 lab=IN}
C {lab_pin.sym} 920 930 0 1 {name=l103 lab=X}
C {lab_pin.sym} 920 900 0 1 {name=l104 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MS l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink, up to 50 uA, its noise at 20 uA below the shot noise of the light} 1240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 900 0 0 {name=l105 lab=G}
C {lab_pin.sym} 1220 870 0 1 {name=l106 lab=X}
C {lab_pin.sym} 1220 930 0 1 {name=l107 lab=SS}
C {lab_pin.sym} 1220 900 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MPC l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {125 nA for the cascode gate follower} 1540 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 900 0 0 {name=l109 lab=PD}
C {lab_pin.sym} 1520 870 0 1 {name=l110 lab=VDDA}
C {lab_pin.sym} 1520 930 0 1 {name=l111 lab=VC}
C {lab_pin.sym} 1520 900 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MF l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {follower, VC one V_SG above G, so the cascode is off in the dark and MS has room at 50 uA} 1840 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 900 0 0 {name=l113 lab=G}
C {lab_pin.sym} 1820 870 0 1 {name=l114 lab=VC}
C {lab_pin.sym} 1820 930 0 1 {name=l115 lab=VSSA}
C {lab_pin.sym} 1820 900 0 1 {name=l116 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2100 900 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF on VC} 2140 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 870 0 0 {name=l117 lab=VC}
C {lab_pin.sym} 2100 930 0 0 {name=l118 lab=VSSA}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RS w=1e-6 l=8e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
T {2.2 kOhm degeneration, flattens the loop gain at high light} 40 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=l119 lab=SS}
C {lab_pin.sym} 0 1230 0 0 {name=l120 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset inverter} 340 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1200 0 0 {name=l121 lab=RST_N}
C {lab_pin.sym} 320 1170 0 1 {name=l122 lab=VDDA}
C {lab_pin.sym} 320 1230 0 1 {name=l123 lab=RSTH}
C {lab_pin.sym} 320 1200 0 1 {name=l124 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset inverter} 640 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1200 0 0 {name=l125 lab=RST_N}
C {lab_pin.sym} 620 1170 0 1 {name=l126 lab=RSTH}
C {lab_pin.sym} 620 1230 0 1 {name=l127 lab=VSSA}
C {lab_pin.sym} 620 1200 0 1 {name=l128 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset inverter} 940 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 1200 0 0 {name=l129 lab=RSTH}
C {lab_pin.sym} 920 1170 0 1 {name=l130 lab=VDDA}
C {lab_pin.sym} 920 1230 0 1 {name=l131 lab=RSTL}
C {lab_pin.sym} 920 1200 0 1 {name=l132 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset inverter} 1240 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 1200 0 0 {name=l133 lab=RSTH}
C {lab_pin.sym} 1220 1170 0 1 {name=l134 lab=RSTL}
C {lab_pin.sym} 1220 1230 0 1 {name=l135 lab=VSSA}
C {lab_pin.sym} 1220 1200 0 1 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold inverter} 1540 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1200 0 0 {name=l137 lab=CAL_ON}
C {lab_pin.sym} 1520 1170 0 1 {name=l138 lab=VDDA}
C {lab_pin.sym} 1520 1230 0 1 {name=l139 lab=CALB}
C {lab_pin.sym} 1520 1200 0 1 {name=l140 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold inverter} 1840 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 1200 0 0 {name=l141 lab=CAL_ON}
C {lab_pin.sym} 1820 1170 0 1 {name=l142 lab=CALB}
C {lab_pin.sym} 1820 1230 0 1 {name=l143 lab=VSSA}
C {lab_pin.sym} 1820 1200 0 1 {name=l144 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold inverter} 2140 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 1200 0 0 {name=l145 lab=CALB}
C {lab_pin.sym} 2120 1170 0 1 {name=l146 lab=VDDA}
C {lab_pin.sym} 2120 1230 0 1 {name=l147 lab=CALT}
C {lab_pin.sym} 2120 1200 0 1 {name=l148 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold inverter} 40 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1500 0 0 {name=l149 lab=CALB}
C {lab_pin.sym} 20 1470 0 1 {name=l150 lab=CALT}
C {lab_pin.sym} 20 1530 0 1 {name=l151 lab=VSSA}
C {lab_pin.sym} 20 1500 0 1 {name=l152 lab=VSSA}
