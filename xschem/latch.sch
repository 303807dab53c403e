v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=pINP lab=INP}
C {ipin.sym} -400 -160 0 0 {name=pINM lab=INM}
C {ipin.sym} -400 -120 0 0 {name=pLATCH lab=LATCH}
C {opin.sym} -400 -80 0 0 {name=pCOMP lab=COMP}
C {iopin.sym} -400 -40 0 0 {name=pVDDA lab=VDDA}
C {iopin.sym} -400 0 0 0 {name=pVSSA lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MILATP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=LATB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=LATCH}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {input inverter, minimum size} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MILATN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=LATB}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=LATCH}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSSA}
T {input inverter, minimum size} 420 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MICKP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=CK}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=LATB}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VDDA}
T {drives tail and four precharge gates} 780 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MICKN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=CK}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=LATB}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSSA}
T {drives tail and four precharge gates} 1140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MTAIL l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=TS}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=VSSA}
T {weak tail, long integration raises the pair gain} 1500 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MINP l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=FP}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=TS}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VSSA}
T {large pair for matching, 16 um2} 1860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=MINM l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l25 lab=FM}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=INM}
C {lab_pin.sym} 2180 30 0 1 {name=l27 lab=TS}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=VSSA}
T {large pair for matching, 16 um2} 2220 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MXNP l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 lab=XP}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=XM}
C {lab_pin.sym} 2540 30 0 1 {name=l31 lab=FP}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=VSSA}
T {cross pair, long and wide for matching} 2580 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 0 0 0 {name=MXNM l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l33 lab=XM}
C {lab_pin.sym} 2860 0 0 0 {name=l34 lab=XP}
C {lab_pin.sym} 2900 30 0 1 {name=l35 lab=FM}
C {lab_pin.sym} 2900 0 0 1 {name=l36 lab=VSSA}
T {cross pair, long and wide for matching} 2940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 0 0 0 {name=MXPP l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 30 0 1 {name=l37 lab=XP}
C {lab_pin.sym} 3220 0 0 0 {name=l38 lab=XM}
C {lab_pin.sym} 3260 -30 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 3260 0 0 1 {name=l40 lab=VDDA}
T {cross pair, long and wide for matching} 3300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MXPM l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l41 lab=XM}
C {lab_pin.sym} 3580 0 0 0 {name=l42 lab=XP}
C {lab_pin.sym} 3620 -30 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 3620 0 0 1 {name=l44 lab=VDDA}
T {cross pair, long and wide for matching} 3660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 0 0 0 {name=MPRXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 30 0 1 {name=l45 lab=XP}
C {lab_pin.sym} 3940 0 0 0 {name=l46 lab=CK}
C {lab_pin.sym} 3980 -30 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 3980 0 0 1 {name=l48 lab=VDDA}
T {precharge, minimum length} 4020 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPRXM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l49 lab=XM}
C {lab_pin.sym} -20 260 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 20 230 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 20 260 0 1 {name=l52 lab=VDDA}
T {precharge, minimum length} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MPRFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l53 lab=FP}
C {lab_pin.sym} 340 260 0 0 {name=l54 lab=CK}
C {lab_pin.sym} 380 230 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 380 260 0 1 {name=l56 lab=VDDA}
T {precharge, minimum length} 420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=MPRFM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l57 lab=FM}
C {lab_pin.sym} 700 260 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 740 230 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 740 260 0 1 {name=l60 lab=VDDA}
T {precharge, minimum length} 780 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=MOSPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l61 lab=SET}
C {lab_pin.sym} 1060 260 0 0 {name=l62 lab=XP}
C {lab_pin.sym} 1100 230 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 1100 260 0 1 {name=l64 lab=VDDA}
T {equal load on XP and XM} 1140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=MOSPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l65 lab=SET}
C {lab_pin.sym} 1420 260 0 0 {name=l66 lab=XP}
C {lab_pin.sym} 1460 290 0 1 {name=l67 lab=VSSA}
C {lab_pin.sym} 1460 260 0 1 {name=l68 lab=VSSA}
T {equal load on XP and XM} 1500 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MOSMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l69 lab=RST}
C {lab_pin.sym} 1780 260 0 0 {name=l70 lab=XM}
C {lab_pin.sym} 1820 230 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 1820 260 0 1 {name=l72 lab=VDDA}
T {equal load on XP and XM} 1860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 260 0 0 {name=MOSMN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 230 0 1 {name=l73 lab=RST}
C {lab_pin.sym} 2140 260 0 0 {name=l74 lab=XM}
C {lab_pin.sym} 2180 290 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 2180 260 0 1 {name=l76 lab=VSSA}
T {equal load on XP and XM} 2220 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 260 0 0 {name=MNQN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 230 0 1 {name=l77 lab=Q}
C {lab_pin.sym} 2500 260 0 0 {name=l78 lab=RST}
C {lab_pin.sym} 2540 290 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 2540 260 0 1 {name=l80 lab=VSSA}
T {logic, minimum size} 2580 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 260 0 0 {name=MNQN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 230 0 1 {name=l81 lab=Q}
C {lab_pin.sym} 2860 260 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 2900 290 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 2900 260 0 1 {name=l84 lab=VSSA}
T {logic, minimum size} 2940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 260 0 0 {name=MNQP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 290 0 1 {name=l85 lab=NQ_S0}
C {lab_pin.sym} 3220 260 0 0 {name=l86 lab=RST}
C {lab_pin.sym} 3260 230 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 3260 260 0 1 {name=l88 lab=VDDA}
T {logic, minimum size} 3300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 260 0 0 {name=MNQP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 290 0 1 {name=l89 lab=Q}
C {lab_pin.sym} 3580 260 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 3620 230 0 1 {name=l91 lab=NQ_S0}
C {lab_pin.sym} 3620 260 0 1 {name=l92 lab=VDDA}
T {logic, minimum size} 3660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 260 0 0 {name=MNQBN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 230 0 1 {name=l93 lab=QB}
C {lab_pin.sym} 3940 260 0 0 {name=l94 lab=SET}
C {lab_pin.sym} 3980 290 0 1 {name=l95 lab=VSSA}
C {lab_pin.sym} 3980 260 0 1 {name=l96 lab=VSSA}
T {logic, minimum size} 4020 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNQBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l97 lab=QB}
C {lab_pin.sym} -20 520 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 20 550 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 20 520 0 1 {name=l100 lab=VSSA}
T {logic, minimum size} 60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=MNQBP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l101 lab=NQB_S0}
C {lab_pin.sym} 340 520 0 0 {name=l102 lab=SET}
C {lab_pin.sym} 380 490 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 380 520 0 1 {name=l104 lab=VDDA}
T {logic, minimum size} 420 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=MNQBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 550 0 1 {name=l105 lab=QB}
C {lab_pin.sym} 700 520 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 740 490 0 1 {name=l107 lab=NQB_S0}
C {lab_pin.sym} 740 520 0 1 {name=l108 lab=VDDA}
T {logic, minimum size} 780 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=MOUTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 550 0 1 {name=l109 lab=COMP}
C {lab_pin.sym} 1060 520 0 0 {name=l110 lab=QB}
C {lab_pin.sym} 1100 490 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 1100 520 0 1 {name=l112 lab=VDDA}
T {drives the logic input} 1140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=MOUTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 490 0 1 {name=l113 lab=COMP}
C {lab_pin.sym} 1420 520 0 0 {name=l114 lab=QB}
C {lab_pin.sym} 1460 550 0 1 {name=l115 lab=VSSA}
C {lab_pin.sym} 1460 520 0 1 {name=l116 lab=VSSA}
T {drives the logic input} 1500 450 0 0 0.2 0.2 {}
