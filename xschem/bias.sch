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
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 300 0 0 {name=MO2 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 330 0 1 {name=l35 lab=IBEQ}
C {lab_pin.sym} 1060 300 0 0 {name=l36 lab=PG}
C {lab_pin.sym} 1100 270 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 1100 300 0 1 {name=l38 lab=VDDA}
T {4x M4 for 20 uA, L 2u for ro} 1130 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 300 0 0 {name=MO3 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 1 {name=l39 lab=IBBUF}
C {lab_pin.sym} 1420 300 0 0 {name=l40 lab=PG}
C {lab_pin.sym} 1460 270 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1460 300 0 1 {name=l42 lab=VDDA}
T {4x M4 for 20 uA, L 2u for ro} 1490 220 0 0 0.2 0.2 {}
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
