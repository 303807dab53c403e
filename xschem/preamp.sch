v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=pINP lab=INP}
C {ipin.sym} -400 -160 0 0 {name=pINM lab=INM}
C {ipin.sym} -400 -120 0 0 {name=pVCM lab=VCM}
C {ipin.sym} -400 -80 0 0 {name=pAZ lab=AZ}
C {ipin.sym} -400 -40 0 0 {name=pCAL_ON lab=CAL_ON}
C {opin.sym} -400 0 0 0 {name=pOUTP lab=OUTP}
C {opin.sym} -400 40 0 0 {name=pOUTM lab=OUTM}
C {ipin.sym} -400 80 0 0 {name=pIB lab=IB}
C {iopin.sym} -400 120 0 0 {name=pVDDA lab=VDDA}
C {iopin.sym} -400 160 0 0 {name=pVSSA lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIAZP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=AZB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=AZ}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {input inverter, minimum size} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MIAZN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=AZB}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=AZ}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSSA}
T {input inverter, minimum size} 420 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MIAZ2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=AZ2}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=AZB}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VDDA}
T {logic, minimum size} 780 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MIAZ2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=AZ2}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=AZB}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSSA}
T {logic, minimum size} 1140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MIAZ2BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=AZ2B}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=AZ2}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=VDDA}
T {logic, minimum size} 1500 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MIAZ2BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=AZ2B}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=AZ2}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VSSA}
T {logic, minimum size} 1860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2160 0 0 0 {name=RDZ3 w=0.5u l=10u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -30 0 0 {name=l25 lab=AZ2}
C {lab_pin.sym} 2160 30 0 0 {name=l26 lab=AZ_RC3}
T {about 1 ns with 50 fF} 2220 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 0 0 0 {name=CDZ3 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l27 lab=AZ_RC3}
C {lab_pin.sym} 2520 30 0 0 {name=l28 lab=VSSA}
T {50 fF delay capacitor} 2580 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=MIAZ3BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 30 0 1 {name=l29 lab=AZ3B}
C {lab_pin.sym} 2860 0 0 0 {name=l30 lab=AZ_RC3}
C {lab_pin.sym} 2900 -30 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 2900 0 0 1 {name=l32 lab=VDDA}
T {slow input edge, keep it small} 2940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 0 0 0 {name=MIAZ3BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 -30 0 1 {name=l33 lab=AZ3B}
C {lab_pin.sym} 3220 0 0 0 {name=l34 lab=AZ_RC3}
C {lab_pin.sym} 3260 30 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 3260 0 0 1 {name=l36 lab=VSSA}
T {slow input edge, keep it small} 3300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MIAZ3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l37 lab=AZ3}
C {lab_pin.sym} 3580 0 0 0 {name=l38 lab=AZ3B}
C {lab_pin.sym} 3620 -30 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 3620 0 0 1 {name=l40 lab=VDDA}
T {logic, minimum size} 3660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 0 0 0 {name=MIAZ3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 -30 0 1 {name=l41 lab=AZ3}
C {lab_pin.sym} 3940 0 0 0 {name=l42 lab=AZ3B}
C {lab_pin.sym} 3980 30 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 3980 0 0 1 {name=l44 lab=VSSA}
T {logic, minimum size} 4020 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 260 0 0 {name=RDZ1 w=0.5u l=10u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l45 lab=AZ3}
C {lab_pin.sym} 0 290 0 0 {name=l46 lab=AZ_RC1}
T {about 1 ns with 50 fF} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 260 0 0 {name=CDZ1 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 360 230 0 0 {name=l47 lab=AZ_RC1}
C {lab_pin.sym} 360 290 0 0 {name=l48 lab=VSSA}
T {50 fF delay capacitor} 420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=MIAZ1BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l49 lab=AZ1B}
C {lab_pin.sym} 700 260 0 0 {name=l50 lab=AZ_RC1}
C {lab_pin.sym} 740 230 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 740 260 0 1 {name=l52 lab=VDDA}
T {slow input edge, keep it small} 780 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=MIAZ1BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l53 lab=AZ1B}
C {lab_pin.sym} 1060 260 0 0 {name=l54 lab=AZ_RC1}
C {lab_pin.sym} 1100 290 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 1100 260 0 1 {name=l56 lab=VSSA}
T {slow input edge, keep it small} 1140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=MIAZ1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l57 lab=AZ1}
C {lab_pin.sym} 1420 260 0 0 {name=l58 lab=AZ1B}
C {lab_pin.sym} 1460 230 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 1460 260 0 1 {name=l60 lab=VDDA}
T {logic, minimum size} 1500 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MIAZ1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l61 lab=AZ1}
C {lab_pin.sym} 1780 260 0 0 {name=l62 lab=AZ1B}
C {lab_pin.sym} 1820 290 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 1820 260 0 1 {name=l64 lab=VSSA}
T {logic, minimum size} 1860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 260 0 0 {name=MICALP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 290 0 1 {name=l65 lab=CALB}
C {lab_pin.sym} 2140 260 0 0 {name=l66 lab=CAL_ON}
C {lab_pin.sym} 2180 230 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 2180 260 0 1 {name=l68 lab=VDDA}
T {input inverter, minimum size} 2220 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 260 0 0 {name=MICALN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 230 0 1 {name=l69 lab=CALB}
C {lab_pin.sym} 2500 260 0 0 {name=l70 lab=CAL_ON}
C {lab_pin.sym} 2540 290 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 2540 260 0 1 {name=l72 lab=VSSA}
T {input inverter, minimum size} 2580 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 260 0 0 {name=MICALTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 290 0 1 {name=l73 lab=CALT}
C {lab_pin.sym} 2860 260 0 0 {name=l74 lab=CALB}
C {lab_pin.sym} 2900 230 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 2900 260 0 1 {name=l76 lab=VDDA}
T {logic, minimum size} 2940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 260 0 0 {name=MICALTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 230 0 1 {name=l77 lab=CALT}
C {lab_pin.sym} 3220 260 0 0 {name=l78 lab=CALB}
C {lab_pin.sym} 3260 290 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 3260 260 0 1 {name=l80 lab=VSSA}
T {logic, minimum size} 3300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 260 0 0 {name=MSWB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 230 0 1 {name=l81 lab=IB}
C {lab_pin.sym} 3580 260 0 0 {name=l82 lab=CALT}
C {lab_pin.sym} 3620 290 0 1 {name=l83 lab=NB}
C {lab_pin.sym} 3620 260 0 1 {name=l84 lab=VSSA}
T {series switch, drops under 50 mV} 3660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 260 0 0 {name=MDB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 230 0 1 {name=l85 lab=NB}
C {lab_pin.sym} 3940 260 0 0 {name=l86 lab=NB}
C {lab_pin.sym} 3980 290 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 3980 260 0 1 {name=l88 lab=VSSA}
T {20 uA diode, L 1u for matching} 4020 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MOFFB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l89 lab=NB}
C {lab_pin.sym} -20 520 0 0 {name=l90 lab=CALB}
C {lab_pin.sym} 20 550 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 20 520 0 1 {name=l92 lab=VSSA}
T {holds mirrors off, minimum size} 60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 520 0 0 {name=MTAIL1 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 1 {name=l93 lab=T1}
C {lab_pin.sym} 340 520 0 0 {name=l94 lab=NB}
C {lab_pin.sym} 380 550 0 1 {name=l95 lab=VSSA}
C {lab_pin.sym} 380 520 0 1 {name=l96 lab=VSSA}
T {80 uA tail, four fingers of the diode} 420 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MTAIL2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l97 lab=T2}
C {lab_pin.sym} 700 520 0 0 {name=l98 lab=NB}
C {lab_pin.sym} 740 550 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 740 520 0 1 {name=l100 lab=VSSA}
T {20 uA tail, 1:1 with diode} 780 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=MFEEDP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l101 lab=PB}
C {lab_pin.sym} 1060 520 0 0 {name=l102 lab=NB}
C {lab_pin.sym} 1100 550 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 1100 520 0 1 {name=l104 lab=VSSA}
T {20 uA into the PMOS diode} 1140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 520 0 0 {name=MDP l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 550 0 1 {name=l105 lab=PB}
C {lab_pin.sym} 1420 520 0 0 {name=l106 lab=PB}
C {lab_pin.sym} 1460 490 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 1460 520 0 1 {name=l108 lab=VDDA}
T {PMOS diode, 20 uA} 1500 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MOFFP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 550 0 1 {name=l109 lab=PB}
C {lab_pin.sym} 1780 520 0 0 {name=l110 lab=CALT}
C {lab_pin.sym} 1820 490 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 1820 520 0 1 {name=l112 lab=VDDA}
T {holds bleeds off, minimum size} 1860 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 520 0 0 {name=MIN1P l=0.5u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 490 0 1 {name=l113 lab=X1M}
C {lab_pin.sym} 2140 520 0 0 {name=l114 lab=INP}
C {lab_pin.sym} 2180 550 0 1 {name=l115 lab=T1}
C {lab_pin.sym} 2180 520 0 1 {name=l116 lab=VSSA}
T {input pair, wide and short for gm, gm/Id near 22} 2220 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 520 0 0 {name=MIN1M l=0.5u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 490 0 1 {name=l117 lab=X1P}
C {lab_pin.sym} 2500 520 0 0 {name=l118 lab=INM}
C {lab_pin.sym} 2540 550 0 1 {name=l119 lab=T1}
C {lab_pin.sym} 2540 520 0 1 {name=l120 lab=VSSA}
T {input pair, wide and short for gm, gm/Id near 22} 2580 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 520 0 0 {name=MBLX1P l=1u w=13.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 550 0 1 {name=l121 lab=X1P}
C {lab_pin.sym} 2860 520 0 0 {name=l122 lab=PB}
C {lab_pin.sym} 2900 490 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 2900 520 0 1 {name=l124 lab=VDDA}
T {bleeds about 36 of 42 uA, keeps the R drop low} 2940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3240 520 0 0 {name=RLX1P w=0.5u l=16u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 490 0 0 {name=l125 lab=VDDA}
C {lab_pin.sym} 3240 550 0 0 {name=l126 lab=X1P}
T {about 50 kOhm load, sets the gain} 3300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 520 0 0 {name=MBLX1M l=1u w=13.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 550 0 1 {name=l127 lab=X1M}
C {lab_pin.sym} 3580 520 0 0 {name=l128 lab=PB}
C {lab_pin.sym} 3620 490 0 1 {name=l129 lab=VDDA}
C {lab_pin.sym} 3620 520 0 1 {name=l130 lab=VDDA}
T {bleeds about 36 of 42 uA, keeps the R drop low} 3660 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3960 520 0 0 {name=RLX1M w=0.5u l=16u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3960 490 0 0 {name=l131 lab=VDDA}
C {lab_pin.sym} 3960 550 0 0 {name=l132 lab=X1M}
T {about 50 kOhm load, sets the gain} 4020 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MBLX2P l=1u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l133 lab=X2P}
C {lab_pin.sym} -20 780 0 0 {name=l134 lab=PB}
C {lab_pin.sym} 20 750 0 1 {name=l135 lab=VDDA}
C {lab_pin.sym} 20 780 0 1 {name=l136 lab=VDDA}
T {bleeds about 8.5 of 10 uA, keeps the R drop low} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 360 780 0 0 {name=RLX2P w=0.5u l=50u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 750 0 0 {name=l137 lab=VDDA}
C {lab_pin.sym} 360 810 0 0 {name=l138 lab=X2P}
T {about 150 kOhm load, sets the gain} 420 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 780 0 0 {name=MBLX2M l=1u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 810 0 1 {name=l139 lab=X2M}
C {lab_pin.sym} 700 780 0 0 {name=l140 lab=PB}
C {lab_pin.sym} 740 750 0 1 {name=l141 lab=VDDA}
C {lab_pin.sym} 740 780 0 1 {name=l142 lab=VDDA}
T {bleeds about 8.5 of 10 uA, keeps the R drop low} 780 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 780 0 0 {name=RLX2M w=0.5u l=50u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 750 0 0 {name=l143 lab=VDDA}
C {lab_pin.sym} 1080 810 0 0 {name=l144 lab=X2M}
T {about 150 kOhm load, sets the gain} 1140 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 780 0 0 {name=CC1P model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 750 0 0 {name=l145 lab=X1P}
C {lab_pin.sym} 1440 810 0 0 {name=l146 lab=Y2P}
T {0.5 pF, 10x the stage 2 gate} 1500 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 780 0 0 {name=CC1M model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 750 0 0 {name=l147 lab=X1M}
C {lab_pin.sym} 1800 810 0 0 {name=l148 lab=Y2M}
T {0.5 pF, 10x the stage 2 gate} 1860 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 780 0 0 {name=MZ2PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 750 0 1 {name=l149 lab=Y2P}
C {lab_pin.sym} 2140 780 0 0 {name=l150 lab=AZ2}
C {lab_pin.sym} 2180 810 0 1 {name=l151 lab=VCM}
C {lab_pin.sym} 2180 780 0 1 {name=l152 lab=VSSA}
T {reset switch, minimum size for low injection} 2220 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 780 0 0 {name=MZ2PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 810 0 1 {name=l153 lab=Y2P}
C {lab_pin.sym} 2500 780 0 0 {name=l154 lab=AZ2B}
C {lab_pin.sym} 2540 750 0 1 {name=l155 lab=VCM}
C {lab_pin.sym} 2540 780 0 1 {name=l156 lab=VDDA}
T {reset switch, minimum size for low injection} 2580 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 780 0 0 {name=MZ2MN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 750 0 1 {name=l157 lab=Y2M}
C {lab_pin.sym} 2860 780 0 0 {name=l158 lab=AZ2}
C {lab_pin.sym} 2900 810 0 1 {name=l159 lab=VCM}
C {lab_pin.sym} 2900 780 0 1 {name=l160 lab=VSSA}
T {reset switch, minimum size for low injection} 2940 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 780 0 0 {name=MZ2MP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 810 0 1 {name=l161 lab=Y2M}
C {lab_pin.sym} 3220 780 0 0 {name=l162 lab=AZ2B}
C {lab_pin.sym} 3260 750 0 1 {name=l163 lab=VCM}
C {lab_pin.sym} 3260 780 0 1 {name=l164 lab=VDDA}
T {reset switch, minimum size for low injection} 3300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 780 0 0 {name=MIN2P l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 750 0 1 {name=l165 lab=X2M}
C {lab_pin.sym} 3580 780 0 0 {name=l166 lab=Y2P}
C {lab_pin.sym} 3620 810 0 1 {name=l167 lab=T2}
C {lab_pin.sym} 3620 780 0 1 {name=l168 lab=VSSA}
T {second pair, smaller gate load} 3660 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 780 0 0 {name=MIN2M l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 750 0 1 {name=l169 lab=X2P}
C {lab_pin.sym} 3940 780 0 0 {name=l170 lab=Y2M}
C {lab_pin.sym} 3980 810 0 1 {name=l171 lab=T2}
C {lab_pin.sym} 3980 780 0 1 {name=l172 lab=VSSA}
T {second pair, smaller gate load} 4020 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=CC2P model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l173 lab=X2P}
C {lab_pin.sym} 0 1070 0 0 {name=l174 lab=OUTP}
T {1 pF, large against the latch gate} 60 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1040 0 0 {name=CC2M model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1010 0 0 {name=l175 lab=X2M}
C {lab_pin.sym} 360 1070 0 0 {name=l176 lab=OUTM}
T {1 pF, large against the latch gate} 420 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=MZ3PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1010 0 1 {name=l177 lab=OUTP}
C {lab_pin.sym} 700 1040 0 0 {name=l178 lab=AZ3}
C {lab_pin.sym} 740 1070 0 1 {name=l179 lab=VCM}
C {lab_pin.sym} 740 1040 0 1 {name=l180 lab=VSSA}
T {reset switch, minimum size for low injection} 780 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1040 0 0 {name=MZ3PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 1 {name=l181 lab=OUTP}
C {lab_pin.sym} 1060 1040 0 0 {name=l182 lab=AZ3B}
C {lab_pin.sym} 1100 1010 0 1 {name=l183 lab=VCM}
C {lab_pin.sym} 1100 1040 0 1 {name=l184 lab=VDDA}
T {reset switch, minimum size for low injection} 1140 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=MZ3MN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 1 {name=l185 lab=OUTM}
C {lab_pin.sym} 1420 1040 0 0 {name=l186 lab=AZ3}
C {lab_pin.sym} 1460 1070 0 1 {name=l187 lab=VCM}
C {lab_pin.sym} 1460 1040 0 1 {name=l188 lab=VSSA}
T {reset switch, minimum size for low injection} 1500 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1040 0 0 {name=MZ3MP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l189 lab=OUTM}
C {lab_pin.sym} 1780 1040 0 0 {name=l190 lab=AZ3B}
C {lab_pin.sym} 1820 1010 0 1 {name=l191 lab=VCM}
C {lab_pin.sym} 1820 1040 0 1 {name=l192 lab=VDDA}
T {reset switch, minimum size for low injection} 1860 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1040 0 0 {name=MZ1PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1010 0 1 {name=l193 lab=INP}
C {lab_pin.sym} 2140 1040 0 0 {name=l194 lab=AZ1}
C {lab_pin.sym} 2180 1070 0 1 {name=l195 lab=VCM}
C {lab_pin.sym} 2180 1040 0 1 {name=l196 lab=VSSA}
T {input short, minimum size} 2220 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1040 0 0 {name=MZ1PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1070 0 1 {name=l197 lab=INP}
C {lab_pin.sym} 2500 1040 0 0 {name=l198 lab=AZ1B}
C {lab_pin.sym} 2540 1010 0 1 {name=l199 lab=VCM}
C {lab_pin.sym} 2540 1040 0 1 {name=l200 lab=VDDA}
T {input short, minimum size} 2580 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1040 0 0 {name=MZ1MN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1010 0 1 {name=l201 lab=INM}
C {lab_pin.sym} 2860 1040 0 0 {name=l202 lab=AZ1}
C {lab_pin.sym} 2900 1070 0 1 {name=l203 lab=VCM}
C {lab_pin.sym} 2900 1040 0 1 {name=l204 lab=VSSA}
T {input short, minimum size} 2940 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1040 0 0 {name=MZ1MP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 1070 0 1 {name=l205 lab=INM}
C {lab_pin.sym} 3220 1040 0 0 {name=l206 lab=AZ1B}
C {lab_pin.sym} 3260 1010 0 1 {name=l207 lab=VCM}
C {lab_pin.sym} 3260 1040 0 1 {name=l208 lab=VDDA}
T {input short, minimum size} 3300 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 1040 0 0 {name=CX2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1010 0 0 {name=l209 lab=X2P}
C {lab_pin.sym} 3600 1070 0 0 {name=l210 lab=X2M}
T {38 fF across stage 2, narrows the noise band} 3660 970 0 0 0.2 0.2 {}
