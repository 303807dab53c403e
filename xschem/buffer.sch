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
T {10 units, 200 uA, saturated down to VDDA - 0.4 V input} 410 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M1 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=F1}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSSA}
T {gm 1.9 mS sets GBW with C1 and C2, L 0.2u for headroom} 770 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M2 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=F2}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSSA}
T {matches M1} 1130 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MS1 l=0.25u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=F1}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=VDDA}
T {9 units, 195 uA, V_DS near V_DSAT keeps F1 high} 1490 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MS2 l=0.25u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=F2}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VDDA}
T {matches MS1} 1850 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MC1 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=A}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=PCAS}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=F1}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDDA}
T {93 uA into A, short and wide for a fold pole near 2.6 GHz} 50 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 300 0 0 {name=MC2 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l29 lab=X}
C {lab_pin.sym} 340 300 0 0 {name=l30 lab=PCAS}
C {lab_pin.sym} 380 270 0 1 {name=l31 lab=F2}
C {lab_pin.sym} 380 300 0 1 {name=l32 lab=VDDA}
T {matches MC1} 410 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=MM1 l=0.25u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l33 lab=X}
C {lab_pin.sym} 700 300 0 0 {name=l34 lab=X}
C {lab_pin.sym} 740 330 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 740 300 0 1 {name=l36 lab=VSSA}
T {summing mirror, L 0.25u puts its pole near 3.5 GHz} 770 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 300 0 0 {name=MM2 l=0.25u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l37 lab=B}
C {lab_pin.sym} 1060 300 0 0 {name=l38 lab=X}
C {lab_pin.sym} 1100 330 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 1100 300 0 1 {name=l40 lab=VSSA}
T {matches MM1, returns the class-AB current from B} 1130 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 300 0 0 {name=MF1 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 1 {name=l41 lab=B}
C {lab_pin.sym} 1420 300 0 0 {name=l42 lab=VGB1}
C {lab_pin.sym} 1460 270 0 1 {name=l43 lab=A}
C {lab_pin.sym} 1460 300 0 1 {name=l44 lab=A}
T {PMOS half of the class-AB control, own well removes body effect} 1490 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MF2 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l45 lab=A}
C {lab_pin.sym} 1780 300 0 0 {name=l46 lab=VGB2}
C {lab_pin.sym} 1820 330 0 1 {name=l47 lab=B}
C {lab_pin.sym} 1820 300 0 1 {name=l48 lab=VSSA}
T {4 x MF2R, keeps Iq up when MF1 starves at 1.08 V and -40 C} 1850 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=PB}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=IB}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSSA}
T {unit sink for the PMOS bias diode} 50 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 600 0 0 {name=MPB l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l53 lab=PBS}
C {lab_pin.sym} 340 600 0 0 {name=l54 lab=PB}
C {lab_pin.sym} 380 570 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 380 600 0 1 {name=l56 lab=VDDA}
T {PMOS unit, 20 uA} 410 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MPBC l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l57 lab=PB}
C {lab_pin.sym} 700 600 0 0 {name=l58 lab=PCAS}
C {lab_pin.sym} 740 570 0 1 {name=l59 lab=PBS}
C {lab_pin.sym} 740 600 0 1 {name=l60 lab=VDDA}
T {MC1 / 4, gives MPB the V_DS of MS1} 770 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l61 lab=PCAS}
C {lab_pin.sym} 1060 600 0 0 {name=l62 lab=IB}
C {lab_pin.sym} 1100 630 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 1100 600 0 1 {name=l64 lab=VSSA}
T {unit sink for the cascode bias} 1130 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MCT l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l65 lab=PT}
C {lab_pin.sym} 1420 600 0 0 {name=l66 lab=PCAS}
C {lab_pin.sym} 1460 570 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 1460 600 0 1 {name=l68 lab=VDDA}
T {in triode, its drop tracks V_DSAT of MS1 over the corners} 1490 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MCD l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l69 lab=PCAS}
C {lab_pin.sym} 1780 600 0 0 {name=l70 lab=PCAS}
C {lab_pin.sym} 1820 570 0 1 {name=l71 lab=PT}
C {lab_pin.sym} 1820 600 0 1 {name=l72 lab=VDDA}
T {MC1 / 4, so F1 and F2 sit at PT} 1850 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MCN l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=VGB2}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=PB}
C {lab_pin.sym} 20 870 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VDDA}
T {chain current for VGB2} 50 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 900 0 0 {name=MF2R l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 870 0 1 {name=l77 lab=VGB2}
C {lab_pin.sym} 340 900 0 0 {name=l78 lab=VGB2}
C {lab_pin.sym} 380 930 0 1 {name=l79 lab=NC}
C {lab_pin.sym} 380 900 0 1 {name=l80 lab=VSSA}
T {MF2 / 4} 410 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=MNR l=0.3u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l81 lab=NC}
C {lab_pin.sym} 700 900 0 0 {name=l82 lab=NC}
C {lab_pin.sym} 740 930 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 740 900 0 1 {name=l84 lab=VSSA}
T {MN / 15, sets the quiescent current} 770 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 900 0 0 {name=MPR l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 930 0 1 {name=l85 lab=PC}
C {lab_pin.sym} 1060 900 0 0 {name=l86 lab=PC}
C {lab_pin.sym} 1100 870 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 1100 900 0 1 {name=l88 lab=VDDA}
T {MP / 15, sets the quiescent current} 1130 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 900 0 0 {name=MF1R l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l89 lab=VGB1}
C {lab_pin.sym} 1420 900 0 0 {name=l90 lab=VGB1}
C {lab_pin.sym} 1460 870 0 1 {name=l91 lab=PC}
C {lab_pin.sym} 1460 900 0 1 {name=l92 lab=PC}
T {MF1 / 2, own well} 1490 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MCP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l93 lab=VGB1}
C {lab_pin.sym} 1780 900 0 0 {name=l94 lab=IB}
C {lab_pin.sym} 1820 930 0 1 {name=l95 lab=VSSA}
C {lab_pin.sym} 1820 900 0 1 {name=l96 lab=VSSA}
T {chain current for VGB1} 1850 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP l=0.13u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l97 lab=OUT}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=A}
C {lab_pin.sym} 20 1170 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VDDA}
T {gm 6.3 mS at 0.5 mA, V_SG must cover V_DS of MS1 and MC1} 50 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1200 0 0 {name=MN l=0.3u w=72u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=l101 lab=OUT}
C {lab_pin.sym} 340 1200 0 0 {name=l102 lab=B}
C {lab_pin.sym} 380 1230 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 380 1200 0 1 {name=l104 lab=VSSA}
T {gm 6.6 mS, L 0.3u for a lower Vth and more Iq at cold} 410 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1200 0 0 {name=C1 model=cap_cmim w=14.5u l=14.5u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l105 lab=OUT}
C {lab_pin.sym} 720 1230 0 0 {name=l106 lab=CA}
T {0.32 pF Miller, sets GBW near 400 MHz} 770 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1200 0 0 {name=R1 w=2u l=9u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1170 0 0 {name=l107 lab=CA}
C {lab_pin.sym} 1080 1230 0 0 {name=l108 lab=A}
T {1.2 kOhm puts a left-half-plane zero near 500 MHz} 1130 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1200 0 0 {name=C2 model=cap_cmim w=14.5u l=14.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1170 0 0 {name=l109 lab=OUT}
C {lab_pin.sym} 1440 1230 0 0 {name=l110 lab=CB}
T {0.32 pF Miller to the NMOS gate} 1490 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=R2 w=2u l=9u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l111 lab=CB}
C {lab_pin.sym} 1800 1230 0 0 {name=l112 lab=B}
T {matches R1} 1850 1120 0 0 0.2 0.2 {}
