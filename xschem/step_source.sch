v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {calibration step: an OTA forces VREF across R_ref, MP1 copies the current and STEP steers it into IN or a dump diode} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=VREF}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=STEP}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=CAL_ON}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=IB}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -200 -180 0 0 {name=p7 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias input diode, 20 uA} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MGP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes the bias to the tail while calibrating} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=CALT}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VNT}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MGD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns the tail off when idle} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=CALB}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=VNT}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNT l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {OTA tail, 2.5 uA, halved with C_c so that slew and crossover stay and the loop gain left above the Miller zero halves} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=VNT}
C {lab_pin.sym} 920 -30 0 1 {name=l14 lab=TAIL}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MIA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS pair, weak inversion at the 0.6 V VREF} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=FB}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 lab=OA}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MIB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=VREF}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 lab=GATE}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MLA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=OA}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=OA}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MLB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l29 lab=OA}
C {lab_pin.sym} 320 330 0 1 {name=l30 lab=GATE}
C {lab_pin.sym} 320 270 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 320 300 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reference leg, 3.6 uA into R_ref} 640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 300 0 0 {name=l33 lab=GATE}
C {lab_pin.sym} 620 330 0 1 {name=l34 lab=FB}
C {lab_pin.sym} 620 270 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 620 300 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MP1 l=2u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.65x MP0, about 2.4 uA of step at tt, as much as the sink cascode keeps its margin for at the bottom of the step} 940 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 300 0 0 {name=l37 lab=GATE}
C {lab_pin.sym} 920 330 0 1 {name=l38 lab=COPY}
C {lab_pin.sym} 920 270 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 920 300 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MSON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, so IN sees about 1 fF} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 300 0 0 {name=l41 lab=STEPB}
C {lab_pin.sym} 1220 330 0 1 {name=l42 lab=IN}
C {lab_pin.sym} 1220 270 0 1 {name=l43 lab=COPY}
C {lab_pin.sym} 1220 300 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MSOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l45 lab=STEPT}
C {lab_pin.sym} 1520 330 0 1 {name=l46 lab=DUMP}
C {lab_pin.sym} 1520 270 0 1 {name=l47 lab=COPY}
C {lab_pin.sym} 1520 300 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MND l=1u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dump diode near the IN level at the larger step, so MP1 sees the same drain voltage either way} 1840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 300 0 0 {name=l49 lab=DUMP}
C {lab_pin.sym} 1820 270 0 1 {name=l50 lab=DUMP}
C {lab_pin.sym} 1820 330 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 1820 300 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls GATE to VDDA when idle} 2140 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 300 0 0 {name=l53 lab=CALT}
C {lab_pin.sym} 2120 330 0 1 {name=l54 lab=GATE}
C {lab_pin.sym} 2120 270 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 2120 300 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rref w=0.5e-6 l=322.5e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
T {R_ref 165 kOhm of rppd, short enough that its own capacitance stays out of the loop, nearly flat in temperature, so the step at IN follows R_in and is about 15 % larger at -40 C, where the small diode's tail is smallest, and 18 % smaller at 105 C, where the sink has least room} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=l57 lab=FB}
C {lab_pin.sym} 0 630 0 0 {name=l58 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CC model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
T {Miller, 0.5 pF} 340 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 570 0 0 {name=l59 lab=GATE}
C {lab_pin.sym} 300 630 0 0 {name=l60 lab=CZ}
C {sg13g2_pr/rhigh.sym} 600 600 0 0 {name=RZ w=0.5e-6 l=23e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {75 kOhm, above 1/gm of MP0 at every corner, so the Miller zero stays in the left half plane} 640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 570 0 0 {name=l93 lab=CZ}
C {lab_pin.sym} 600 630 0 0 {name=l94 lab=FB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {control inverters} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 900 0 0 {name=l61 lab=CAL_ON}
C {lab_pin.sym} 20 930 0 1 {name=l62 lab=CALB}
C {lab_pin.sym} 20 870 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 20 900 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l65 lab=CAL_ON}
C {lab_pin.sym} 20 1070 0 1 {name=l66 lab=CALB}
C {lab_pin.sym} 20 1130 0 1 {name=l67 lab=VSSA}
C {lab_pin.sym} 20 1100 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=l69 lab=CALB}
C {lab_pin.sym} 320 930 0 1 {name=l70 lab=CALT}
C {lab_pin.sym} 320 870 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 320 900 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1100 0 0 {name=l73 lab=CALB}
C {lab_pin.sym} 320 1070 0 1 {name=l74 lab=CALT}
C {lab_pin.sym} 320 1130 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 320 1100 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l77 lab=STEP}
C {lab_pin.sym} 620 930 0 1 {name=l78 lab=STEPB}
C {lab_pin.sym} 620 870 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 620 900 0 1 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1100 0 0 {name=l81 lab=STEP}
C {lab_pin.sym} 620 1070 0 1 {name=l82 lab=STEPB}
C {lab_pin.sym} 620 1130 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 620 1100 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 900 0 0 {name=l85 lab=STEPB}
C {lab_pin.sym} 920 930 0 1 {name=l86 lab=STEPT}
C {lab_pin.sym} 920 870 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 920 900 0 1 {name=l88 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1100 0 0 {name=l89 lab=STEPB}
C {lab_pin.sym} 920 1070 0 1 {name=l90 lab=STEPT}
C {lab_pin.sym} 920 1130 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 920 1100 0 1 {name=l92 lab=VSSA}
