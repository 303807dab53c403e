v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -320 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {IB diode, NMOS unit, node near 0.4 V} 50 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MT l=1u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSSA}
T {10 units, 200 uA, saturated at 0.85 V input when cold} 410 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M1 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=A}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSSA}
T {gm 1.9 mS sets GBW with C1 and C2, L 0.2u for gain} 770 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M2 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=D2}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSSA}
T {matches M1} 1130 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M3 l=0.2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=D2}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=D2}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=VDDA}
T {mirror pole far above GBW} 1490 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M4 l=0.2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=A}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=D2}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VDDA}
T {matches M3} 1850 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=PB}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSSA}
T {unit sink for the PMOS bias diode} 50 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 300 0 0 {name=MPB l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l29 lab=PB}
C {lab_pin.sym} 340 300 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 380 270 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 380 300 0 1 {name=l32 lab=VDDA}
T {PMOS unit, wide for low vdsat} 410 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 0 {name=MTOP l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l33 lab=A}
C {lab_pin.sym} 700 300 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 740 270 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 740 300 0 1 {name=l36 lab=VDDA}
T {4 units, 80 uA into the class-AB pair} 770 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 300 0 0 {name=MSINK l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l37 lab=B}
C {lab_pin.sym} 1060 300 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 1100 330 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 1100 300 0 1 {name=l40 lab=VSSA}
T {4 units, returns the class-AB pair current} 1130 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 300 0 0 {name=MF1 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 1 {name=l41 lab=B}
C {lab_pin.sym} 1420 300 0 0 {name=l42 lab=VGB1}
C {lab_pin.sym} 1460 270 0 1 {name=l43 lab=A}
C {lab_pin.sym} 1460 300 0 1 {name=l44 lab=A}
T {PMOS half of the class-AB control, own well removes body effect} 1490 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MF2 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l45 lab=A}
C {lab_pin.sym} 1780 300 0 0 {name=l46 lab=VGB2}
C {lab_pin.sym} 1820 330 0 1 {name=l47 lab=B}
C {lab_pin.sym} 1820 300 0 1 {name=l48 lab=VSSA}
T {NMOS half of the class-AB control, L 0.5u for low Vth} 1850 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MCN l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=VGB2}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VDDA}
T {chain current for VGB2} 50 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=MF2R l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l53 lab=VGB2}
C {lab_pin.sym} 340 600 0 0 {name=l54 lab=VGB2}
C {lab_pin.sym} 380 630 0 1 {name=l55 lab=NC}
C {lab_pin.sym} 380 600 0 1 {name=l56 lab=VSSA}
T {MF2 at half current} 410 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MNR l=0.2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l57 lab=NC}
C {lab_pin.sym} 700 600 0 0 {name=l58 lab=NC}
C {lab_pin.sym} 740 630 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 740 600 0 1 {name=l60 lab=VSSA}
T {MN / 30, sets the quiescent current} 770 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 600 0 0 {name=MPR l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l61 lab=PC}
C {lab_pin.sym} 1060 600 0 0 {name=l62 lab=PC}
C {lab_pin.sym} 1100 570 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 1100 600 0 1 {name=l64 lab=VDDA}
T {MP / 30, sets the quiescent current} 1130 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MF1R l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l65 lab=VGB1}
C {lab_pin.sym} 1420 600 0 0 {name=l66 lab=VGB1}
C {lab_pin.sym} 1460 570 0 1 {name=l67 lab=PC}
C {lab_pin.sym} 1460 600 0 1 {name=l68 lab=PC}
T {MF1 at half current, own well} 1490 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MCP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l69 lab=VGB1}
C {lab_pin.sym} 1780 600 0 0 {name=l70 lab=IB}
C {lab_pin.sym} 1820 630 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 1820 600 0 1 {name=l72 lab=VSSA}
T {chain current for VGB1} 1850 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP l=0.13u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=A}
C {lab_pin.sym} 20 870 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VDDA}
T {gm 9 mS at 0.65 mA, shortest L for speed} 50 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 900 0 0 {name=MN l=0.2u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 870 0 1 {name=l77 lab=OUT}
C {lab_pin.sym} 340 900 0 0 {name=l78 lab=B}
C {lab_pin.sym} 380 930 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 380 900 0 1 {name=l80 lab=VSSA}
T {gm 9 mS, L 0.2u lowers Vgs for headroom} 410 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 900 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l81 lab=OUT}
C {lab_pin.sym} 720 930 0 0 {name=l82 lab=CA}
T {0.22 pF Miller, sets GBW near 400 MHz} 770 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 900 0 0 {name=R1 w=2u l=9u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 870 0 0 {name=l83 lab=CA}
C {lab_pin.sym} 1080 930 0 0 {name=l84 lab=A}
T {1.2 kOhm puts the zero near 600 MHz} 1130 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 900 0 0 {name=C2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 870 0 0 {name=l85 lab=OUT}
C {lab_pin.sym} 1440 930 0 0 {name=l86 lab=CB}
T {0.22 pF Miller to the NMOS gate} 1490 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=R2 w=2u l=9u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 870 0 0 {name=l87 lab=CB}
C {lab_pin.sym} 1800 930 0 0 {name=l88 lab=B}
T {matches R1} 1850 820 0 0 0.2 0.2 {}
