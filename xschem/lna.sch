v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input stage: R_in to the replica bias, M1 with R_s under the M2 cascode, R_L1 load with a PMOS bleed at the cascode node} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -100 -300 0 0 {name=p2 lab=N1}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=IB}
C {iopin.sym} -200 -220 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VSSA}
C {ipin.sym} -200 -140 0 0 {name=pRST_N lab=RST_N}
C {opin.sym} -100 -260 0 0 {name=pVB lab=VB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=60u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 1 mA at gm/Id 11, minimum L keeps C_in near 0.1 pF} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=D1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=S1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, carries only the R_L1 share} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=VCAS}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=N1}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=D1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1R l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica, M1 / 10 at 100 uA, sets V_B} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=VB}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=VB}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=SR}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias input diode, 20 uA} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 920 -30 0 1 {name=l14 lab=IB}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1 into the PMOS reference} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 lab=VPBD}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MC1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two stacked diodes put VCAS near 1.1 V} 1540 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=VCAS}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 lab=VCAS}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VC1}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MC2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=VC1}
C {lab_pin.sym} 1820 -30 0 1 {name=l26 lab=VC1}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS reference diode, 20 uA} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 300 0 0 {name=l29 lab=VPBD}
C {lab_pin.sym} 20 330 0 1 {name=l30 lab=VPBD}
C {lab_pin.sym} 20 270 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPR l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5x, replica current 100 uA} 340 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 300 0 0 {name=l33 lab=VPB}
C {lab_pin.sym} 320 330 0 1 {name=l34 lab=VB}
C {lab_pin.sym} 320 270 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 320 300 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MPBL l=1u w=140u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
T {35x, 700 uA bleed leaves about 0.2 mA in R_L1} 640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 300 0 0 {name=l37 lab=VPB}
C {lab_pin.sym} 620 330 0 1 {name=l38 lab=D1}
C {lab_pin.sym} 620 270 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 620 300 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MPC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 uA into the cascode bias stack} 940 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 300 0 0 {name=l41 lab=VPB}
C {lab_pin.sym} 920 330 0 1 {name=l42 lab=VCAS}
C {lab_pin.sym} 920 270 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 920 300 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=Rin w=0.5e-6 l=4.5e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {R_in 15 kOhm, rhigh so that it tracks R_eq} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=l45 lab=IN}
C {lab_pin.sym} 0 630 0 0 {name=l46 lab=VB}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=Rs w=5e-6 l=1.2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
T {R_s 76 Ohm, gm1 R_s near 0.8 for HD2} 340 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 570 0 0 {name=l47 lab=S1}
C {lab_pin.sym} 300 630 0 0 {name=l48 lab=VSSA}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RL1 w=2e-6 l=5.7e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
T {R_L1 775 Ohm, A1 about 3.6} 640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 570 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 600 630 0 0 {name=l50 lab=N1}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=Rsr w=0.5e-6 l=1.2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
T {10 x R_s, contact share scales too} 940 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 570 0 0 {name=l51 lab=SR}
C {lab_pin.sym} 900 630 0 0 {name=l52 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CVB model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
T {10 pF holds V_B still from a few MHz up, so the input pole stays a single pole for the equalizer} 1240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 0 {name=l53 lab=VB}
C {lab_pin.sym} 1200 630 0 0 {name=l54 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=CCAS model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
T {0.5 pF on the cascode gate} 1540 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 570 0 0 {name=l55 lab=VCAS}
C {lab_pin.sym} 1500 630 0 0 {name=l56 lab=VSSA}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=RPB w=0.5e-6 l=33.7e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {110 kOhm with CPB filters the reference noise above 0.3 MHz before the bleed mirrors it up} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 0 {name=lf1 lab=VPBD}
C {lab_pin.sym} 0 930 0 0 {name=lf2 lab=VPB}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=CPB model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
T {5 pF to VDDA} 340 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 870 0 0 {name=lf3 lab=VDDA}
C {lab_pin.sym} 300 930 0 0 {name=lf4 lab=VPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset inverter} 40 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1200 0 0 {name=la1 lab=RST_N}
C {lab_pin.sym} 20 1170 0 1 {name=la2 lab=VDDA}
C {lab_pin.sym} 20 1230 0 1 {name=la3 lab=RSTH}
C {lab_pin.sym} 20 1200 0 1 {name=la4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset inverter} 340 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1200 0 0 {name=la5 lab=RST_N}
C {lab_pin.sym} 320 1170 0 1 {name=la6 lab=RSTH}
C {lab_pin.sym} 320 1230 0 1 {name=la7 lab=VSSA}
C {lab_pin.sym} 320 1200 0 1 {name=la8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset inverter} 640 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1200 0 0 {name=la9 lab=RSTH}
C {lab_pin.sym} 620 1170 0 1 {name=la10 lab=VDDA}
C {lab_pin.sym} 620 1230 0 1 {name=la11 lab=RSTL}
C {lab_pin.sym} 620 1200 0 1 {name=la12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset inverter} 940 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 1200 0 0 {name=la13 lab=RSTH}
C {lab_pin.sym} 920 1170 0 1 {name=la14 lab=RSTL}
C {lab_pin.sym} 920 1230 0 1 {name=la15 lab=VSSA}
C {lab_pin.sym} 920 1200 0 1 {name=la16 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {shorts RPB in reset, so the bleed gate has settled when calibration starts} 1240 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 1200 0 0 {name=la17 lab=RSTL}
C {lab_pin.sym} 1220 1170 0 1 {name=la18 lab=VPBD}
C {lab_pin.sym} 1220 1230 0 1 {name=la19 lab=VPB}
C {lab_pin.sym} 1220 1200 0 1 {name=la20 lab=VDDA}
