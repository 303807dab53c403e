v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSSA}
C {opin.sym} -400 -320 0 0 {name=p3 lab=IBLNA}
C {opin.sym} -400 -280 0 0 {name=p4 lab=IBEQ}
C {opin.sym} -400 -240 0 0 {name=p5 lab=IBBUF}
C {opin.sym} -400 -200 0 0 {name=p6 lab=IBSTEP}
C {opin.sym} -400 -160 0 0 {name=p7 lab=IBPRE}
C {opin.sym} -400 -120 0 0 {name=pIBLVL lab=IBLVL}
C {opin.sym} -400 -80 0 0 {name=pIBDCR lab=IBDCR}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=NG}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {weak inversion at 5 uA, so gm = ln(K) / (n R1)} 50 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M2 l=2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=PG}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=NG}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=NR}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSSA}
T {K = 8 units of M1} 410 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R1 w=1u l=60u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l9 lab=NR}
C {lab_pin.sym} 720 30 0 0 {name=l10 lab=VSSA}
T {15 kOhm sets 5 uA, rppd like the LNA resistors} 770 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M3 l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l11 lab=NG}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=PG}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 1100 0 0 1 {name=l14 lab=VDDA}
T {L 2u for ro} 1130 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M4 l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l15 lab=PG}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=PG}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 1460 0 0 1 {name=l18 lab=VDDA}
T {diode, matches M3} 1490 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=SU}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=VSSA}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 1820 0 0 1 {name=l22 lab=VDDA}
T {always-on weak pull-up} 1850 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MS2 l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=SU}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=NG}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=VSSA}
C {lab_pin.sym} 20 300 0 1 {name=l26 lab=VSSA}
T {half of M1, holds SU low once NG is up} 50 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 300 0 0 {name=MS3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l27 lab=PG}
C {lab_pin.sym} 340 300 0 0 {name=l28 lab=SU}
C {lab_pin.sym} 380 330 0 1 {name=l29 lab=VSSA}
C {lab_pin.sym} 380 300 0 1 {name=l30 lab=VSSA}
T {pulls PG low while the core is off} 410 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 0 {name=MO1 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l31 lab=IBLNA}
C {lab_pin.sym} 700 300 0 0 {name=l32 lab=PG}
C {lab_pin.sym} 740 270 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 740 300 0 1 {name=l34 lab=VDDA}
T {4x M4 for 20 uA, L 2u for ro} 770 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 300 0 0 {name=MO2 l=2u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 330 0 1 {name=l35 lab=IBEQ}
C {lab_pin.sym} 1060 300 0 0 {name=l36 lab=CC}
C {lab_pin.sym} 1100 270 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 1100 300 0 1 {name=l38 lab=VDDA}
T {1.5x M4C for 20 uA from the V_GS / R loop, which rises less with temperature than the constant-gm core} 1130 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 300 0 0 {name=MO3 l=2u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 1 {name=l39 lab=IBBUF}
C {lab_pin.sym} 1420 300 0 0 {name=l40 lab=CC}
C {lab_pin.sym} 1460 270 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1460 300 0 1 {name=l42 lab=VDDA}
T {1.5x M4C for 20 uA from the V_GS / R loop} 1490 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MO4 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l43 lab=IBSTEP}
C {lab_pin.sym} 1780 300 0 0 {name=l44 lab=PG}
C {lab_pin.sym} 1820 270 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 1820 300 0 1 {name=l46 lab=VDDA}
T {4x M4 for 20 uA, L 2u for ro} 1850 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MO5 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=IBPRE}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=PG}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=VDDA}
T {4x M4 for 20 uA, L 2u for ro} 50 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MO6 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 uA for the level servo} 340 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 600 0 0 {name=la1 lab=PG}
C {lab_pin.sym} 320 570 0 1 {name=la2 lab=VDDA}
C {lab_pin.sym} 320 630 0 1 {name=la3 lab=IBLVL}
C {lab_pin.sym} 320 600 0 1 {name=la4 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MO7 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 uA for the DC restore} 640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 600 0 0 {name=ld1 lab=PG}
C {lab_pin.sym} 620 570 0 1 {name=ld2 lab=VDDA}
C {lab_pin.sym} 620 630 0 1 {name=ld3 lab=IBDCR}
C {lab_pin.sym} 620 600 0 1 {name=ld4 lab=VDDA}
T {V_GS / R reference for the equalizer and the buffer, whose current falls at hot where the constant-gm core rises} 0 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M1C l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=lcM1Cd lab=CB}
C {lab_pin.sym} -20 900 0 0 {name=lcM1Cg lab=CA}
C {lab_pin.sym} 20 930 0 1 {name=lcM1Cs lab=VSSA}
C {lab_pin.sym} 20 900 0 1 {name=lcM1Cb lab=VSSA}
T {V_GS near 0.4 V at 13 uA sets the current through RC} 50 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 900 0 0 {name=M2C l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 870 0 1 {name=lcM2Cd lab=CC}
C {lab_pin.sym} 340 900 0 0 {name=lcM2Cg lab=CB}
C {lab_pin.sym} 380 930 0 1 {name=lcM2Cs lab=CA}
C {lab_pin.sym} 380 900 0 1 {name=lcM2Cb lab=VSSA}
T {closes the loop, wide so CA follows CB} 410 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 900 0 0 {name=RC w=1u l=120u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 870 0 0 {name=lcRCa lab=CA}
C {lab_pin.sym} 720 930 0 0 {name=lcRCb lab=VSSA}
T {31 kOhm, 13 uA in the loop at tt} 770 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 900 0 0 {name=M3C l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 930 0 1 {name=lcM3Cd lab=CC}
C {lab_pin.sym} 1060 900 0 0 {name=lcM3Cg lab=CC}
C {lab_pin.sym} 1100 870 0 1 {name=lcM3Cs lab=VDDA}
C {lab_pin.sym} 1100 900 0 1 {name=lcM3Cb lab=VDDA}
T {diode, two 4 um units} 1130 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 900 0 0 {name=M4C l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=lcM4Cd lab=CB}
C {lab_pin.sym} 1420 900 0 0 {name=lcM4Cg lab=CC}
C {lab_pin.sym} 1460 870 0 1 {name=lcM4Cs lab=VDDA}
C {lab_pin.sym} 1460 900 0 1 {name=lcM4Cb lab=VDDA}
T {feeds M1C, matches M3C} 1490 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MS4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=lcMS4d lab=SU2}
C {lab_pin.sym} 1780 900 0 0 {name=lcMS4g lab=VSSA}
C {lab_pin.sym} 1820 870 0 1 {name=lcMS4s lab=VDDA}
C {lab_pin.sym} 1820 900 0 1 {name=lcMS4b lab=VDDA}
T {always-on weak pull-up} 1850 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MS5 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=lcMS5d lab=SU2}
C {lab_pin.sym} -20 1200 0 0 {name=lcMS5g lab=CB}
C {lab_pin.sym} 20 1230 0 1 {name=lcMS5s lab=VSSA}
C {lab_pin.sym} 20 1200 0 1 {name=lcMS5b lab=VSSA}
T {holds SU2 low once CB is up (CA stays low while MS6 holds CC)} 50 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1200 0 0 {name=MS6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=lcMS6d lab=CC}
C {lab_pin.sym} 340 1200 0 0 {name=lcMS6g lab=SU2}
C {lab_pin.sym} 380 1230 0 1 {name=lcMS6s lab=VSSA}
C {lab_pin.sym} 380 1200 0 1 {name=lcMS6b lab=VSSA}
T {pulls CC low while the loop is off} 410 1120 0 0 0.2 0.2 {}
