v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level servo: a slow OTA integrator holds N2 at VDDA - 0.6 VREF (N2, VREF and VDDA summed against 0.55 VDDA) by trimming the equalizer's bleed, fast while RST_N is low, frozen while CAL_ON is high} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=N2}
C {opin.sym} -100 -300 0 0 {name=p2 lab=VTRIM}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=IB}
C {ipin.sym} -200 -220 0 0 {name=p4 lab=RST_N}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=CAL_ON}
C {ipin.sym} -100 -260 0 0 {name=p8 lab=VREF}
C {iopin.sym} -200 -140 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -200 -100 0 0 {name=p7 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA reference} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=la1 lab=IB}
C {lab_pin.sym} 20 -30 0 1 {name=la2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=la3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=la4 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA into the PMOS reference} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=loMN2g lab=IB}
C {lab_pin.sym} 320 -30 0 1 {name=loMN2d lab=PD}
C {lab_pin.sym} 320 30 0 1 {name=loMN2s lab=VSSA}
C {lab_pin.sym} 320 0 0 1 {name=loMN2b lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPD l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS reference} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=loMPDg lab=PD}
C {lab_pin.sym} 620 30 0 1 {name=loMPDd lab=PD}
C {lab_pin.sym} 620 -30 0 1 {name=loMPDs lab=VDDA}
C {lab_pin.sym} 620 0 0 1 {name=loMPDb lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPS l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 uA back into an NMOS reference} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 0 0 0 {name=loMPSg lab=PD}
C {lab_pin.sym} 920 30 0 1 {name=loMPSd lab=ND}
C {lab_pin.sym} 920 -30 0 1 {name=loMPSs lab=VDDA}
C {lab_pin.sym} 920 0 0 1 {name=loMPSb lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MND l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS reference for the tail} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=loMNDg lab=ND}
C {lab_pin.sym} 1220 -30 0 1 {name=loMNDd lab=ND}
C {lab_pin.sym} 1220 30 0 1 {name=loMNDs lab=VSSA}
C {lab_pin.sym} 1220 0 0 1 {name=loMNDb lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MTS l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 60 nA, sets the slow servo near 3 kHz} 1540 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 0 0 0 {name=loMTSg lab=ND}
C {lab_pin.sym} 1520 -30 0 1 {name=loMTSd lab=TAIL}
C {lab_pin.sym} 1520 30 0 1 {name=loMTSs lab=VSSA}
C {lab_pin.sym} 1520 0 0 1 {name=loMTSb lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MTF l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA more in reset for a fast settle} 1840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 0 0 0 {name=loMTFg lab=IB}
C {lab_pin.sym} 1820 -30 0 1 {name=loMTFd lab=FS}
C {lab_pin.sym} 1820 30 0 1 {name=loMTFs lab=VSSA}
C {lab_pin.sym} 1820 0 0 1 {name=loMTFb lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MFS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast tail on in reset} 2140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 0 0 0 {name=loMFSg lab=RSTH}
C {lab_pin.sym} 2120 -30 0 1 {name=loMFSd lab=FS}
C {lab_pin.sym} 2120 30 0 1 {name=loMFSs lab=TAIL}
C {lab_pin.sym} 2120 0 0 1 {name=loMFSb lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MA l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS pair in weak inversion near 0.55 VDDA, so the output covers the trim gate range} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 300 0 0 {name=loMAg lab=NH}
C {lab_pin.sym} 20 270 0 1 {name=loMAd lab=DA}
C {lab_pin.sym} 20 330 0 1 {name=loMAs lab=TAIL}
C {lab_pin.sym} 20 300 0 1 {name=loMAb lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MB l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion pair} 340 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 300 0 0 {name=loMBg lab=VT}
C {lab_pin.sym} 320 270 0 1 {name=loMBd lab=OO}
C {lab_pin.sym} 320 330 0 1 {name=loMBs lab=TAIL}
C {lab_pin.sym} 320 300 0 1 {name=loMBb lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MLA l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, 0.5/8 um so that the diode stays above 4 kT/q at 30 nA and 105 C and the mirror copies evenly} 640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 300 0 0 {name=loMLAg lab=DA}
C {lab_pin.sym} 620 330 0 1 {name=loMLAd lab=DA}
C {lab_pin.sym} 620 270 0 1 {name=loMLAs lab=VDDA}
C {lab_pin.sym} 620 300 0 1 {name=loMLAb lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MLB l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, matches MLA} 940 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 300 0 0 {name=loMLBg lab=DA}
C {lab_pin.sym} 920 330 0 1 {name=loMLBd lab=OO}
C {lab_pin.sym} 920 270 0 1 {name=loMLBs lab=VDDA}
C {lab_pin.sym} 920 300 0 1 {name=loMLBb lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MLAR l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset mirror beside MLA, carries the 10 uA of the fast tail} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 300 0 0 {name=loMLARg lab=DA}
C {lab_pin.sym} 1220 330 0 1 {name=loMLARd lab=DAR}
C {lab_pin.sym} 1220 270 0 1 {name=loMLARs lab=VDDA}
C {lab_pin.sym} 1220 300 0 1 {name=loMLARb lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MLBR l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset mirror beside MLB} 1540 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 300 0 0 {name=loMLBRg lab=DA}
C {lab_pin.sym} 1520 330 0 1 {name=loMLBRd lab=OOR}
C {lab_pin.sym} 1520 270 0 1 {name=loMLBRs lab=VDDA}
C {lab_pin.sym} 1520 300 0 1 {name=loMLBRb lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MSRA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {joins MLAR in reset only} 1840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 300 0 0 {name=loMSRAg lab=RSTL}
C {lab_pin.sym} 1820 330 0 1 {name=loMSRAd lab=DA}
C {lab_pin.sym} 1820 270 0 1 {name=loMSRAs lab=DAR}
C {lab_pin.sym} 1820 300 0 1 {name=loMSRAb lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MSRB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {joins MLBR in reset only} 2140 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 300 0 0 {name=loMSRBg lab=RSTL}
C {lab_pin.sym} 2120 330 0 1 {name=loMSRBd lab=OO}
C {lab_pin.sym} 2120 270 0 1 {name=loMSRBs lab=OOR}
C {lab_pin.sym} 2120 300 0 1 {name=loMSRBb lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MHN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold switch, open while calibrating} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 600 0 0 {name=la41 lab=CALB}
C {lab_pin.sym} 20 570 0 1 {name=la42 lab=OO}
C {lab_pin.sym} 20 630 0 1 {name=la43 lab=VTRIM}
C {lab_pin.sym} 20 600 0 1 {name=la44 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold switch} 340 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 600 0 0 {name=la45 lab=CALT}
C {lab_pin.sym} 320 570 0 1 {name=la46 lab=OO}
C {lab_pin.sym} 320 630 0 1 {name=la47 lab=VTRIM}
C {lab_pin.sym} 320 600 0 1 {name=la48 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CI model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
T {20 pF integrator, referred to VDDA like the trim gate} 640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 570 0 0 {name=la49 lab=VDDA}
C {lab_pin.sym} 600 630 0 0 {name=la50 lab=VTRIM}
C {sg13g2_pr/rhigh.sym} 900 600 0 0 {name=RN1 w=0.5e-6 l=60e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {N2 arm, 60 um: NH = (2 N2 + 1.2 VREF + 0.69 VDDA) / 4.89 against VT = 0.55 VDDA, so N2 settles at VDDA - 0.6 VREF, inside the window between M3 and the buffer's output PMOS and low enough for the sampler's switches at fast_hot} 940 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 570 0 0 {name=la51 lab=N2}
C {lab_pin.sym} 900 630 0 0 {name=la52 lab=NH}
C {sg13g2_pr/rhigh.sym} 1200 600 0 0 {name=RN2 w=0.5e-6 l=120e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {ground arm, 120 um} 1240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 0 {name=la53 lab=NH}
C {lab_pin.sym} 1200 630 0 0 {name=la54 lab=VSSA}
C {sg13g2_pr/rhigh.sym} 1500 600 0 0 {name=RN3 w=0.5e-6 l=100e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {VREF arm, 100 um, draws under 0.3 uA from VREF} 1540 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 570 0 0 {name=lv1 lab=NH}
C {lab_pin.sym} 1500 630 0 0 {name=lv2 lab=VREF}
C {sg13g2_pr/rhigh.sym} 1800 600 0 0 {name=RN4 w=0.5e-6 l=174e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {VDDA arm, 174 um, lifts NH to 0.55 VDDA, where the NMOS pair keeps its tail source and its output side saturated} 1840 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 570 0 0 {name=lv3 lab=VDDA}
C {lab_pin.sym} 1800 630 0 0 {name=lv4 lab=NH}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=RV1 w=0.5e-6 l=18e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {five 18 um units above VT and three 36.7 um below, so VT sits at 0.55 VDDA} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 0 {name=la55 lab=VDDA}
C {lab_pin.sym} 0 930 0 0 {name=la56 lab=VA}
C {sg13g2_pr/rhigh.sym} 300 900 0 0 {name=RV2 w=0.5e-6 l=18e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {divider unit} 340 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 870 0 0 {name=la57 lab=VA}
C {lab_pin.sym} 300 930 0 0 {name=la58 lab=VB}
C {sg13g2_pr/rhigh.sym} 600 900 0 0 {name=RV3 w=0.5e-6 l=18e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {divider unit} 640 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 870 0 0 {name=la59 lab=VB}
C {lab_pin.sym} 600 930 0 0 {name=la60 lab=VC}
C {sg13g2_pr/rhigh.sym} 900 900 0 0 {name=RV4 w=0.5e-6 l=18e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {divider unit} 940 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 870 0 0 {name=la61 lab=VC}
C {lab_pin.sym} 900 930 0 0 {name=la62 lab=VD}
C {sg13g2_pr/rhigh.sym} 1200 900 0 0 {name=RV5 w=0.5e-6 l=18e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {divider unit} 1240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 870 0 0 {name=la63 lab=VD}
C {lab_pin.sym} 1200 930 0 0 {name=la64 lab=VT}
C {sg13g2_pr/rhigh.sym} 1500 900 0 0 {name=RV6 w=0.5e-6 l=36.7e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {divider unit} 1540 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 870 0 0 {name=la65 lab=VT}
C {lab_pin.sym} 1500 930 0 0 {name=la66 lab=VE}
C {sg13g2_pr/rhigh.sym} 1800 900 0 0 {name=RV7 w=0.5e-6 l=36.7e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {divider unit} 1840 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 870 0 0 {name=la67 lab=VE}
C {lab_pin.sym} 1800 930 0 0 {name=la68 lab=VF}
C {sg13g2_pr/rhigh.sym} 2100 900 0 0 {name=RV8 w=0.5e-6 l=36.7e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
T {divider unit} 2140 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 870 0 0 {name=la69 lab=VF}
C {lab_pin.sym} 2100 930 0 0 {name=la70 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset inverter} 40 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1200 0 0 {name=la71 lab=RST_N}
C {lab_pin.sym} 20 1170 0 1 {name=la72 lab=VDDA}
C {lab_pin.sym} 20 1230 0 1 {name=la73 lab=RSTH}
C {lab_pin.sym} 20 1200 0 1 {name=la74 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset inverter} 340 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1200 0 0 {name=la75 lab=RST_N}
C {lab_pin.sym} 320 1170 0 1 {name=la76 lab=RSTH}
C {lab_pin.sym} 320 1230 0 1 {name=la77 lab=VSSA}
C {lab_pin.sym} 320 1200 0 1 {name=la78 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset inverter} 640 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1200 0 0 {name=la79 lab=RSTH}
C {lab_pin.sym} 620 1170 0 1 {name=la80 lab=VDDA}
C {lab_pin.sym} 620 1230 0 1 {name=la81 lab=RSTL}
C {lab_pin.sym} 620 1200 0 1 {name=la82 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset inverter} 940 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 1200 0 0 {name=la83 lab=RSTH}
C {lab_pin.sym} 920 1170 0 1 {name=la84 lab=RSTL}
C {lab_pin.sym} 920 1230 0 1 {name=la85 lab=VSSA}
C {lab_pin.sym} 920 1200 0 1 {name=la86 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold inverter} 1240 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 1200 0 0 {name=la87 lab=CAL_ON}
C {lab_pin.sym} 1220 1170 0 1 {name=la88 lab=VDDA}
C {lab_pin.sym} 1220 1230 0 1 {name=la89 lab=CALB}
C {lab_pin.sym} 1220 1200 0 1 {name=la90 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold inverter} 1540 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 1200 0 0 {name=la91 lab=CAL_ON}
C {lab_pin.sym} 1520 1170 0 1 {name=la92 lab=CALB}
C {lab_pin.sym} 1520 1230 0 1 {name=la93 lab=VSSA}
C {lab_pin.sym} 1520 1200 0 1 {name=la94 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold inverter} 1840 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 1200 0 0 {name=la95 lab=CALB}
C {lab_pin.sym} 1820 1170 0 1 {name=la96 lab=VDDA}
C {lab_pin.sym} 1820 1230 0 1 {name=la97 lab=CALT}
C {lab_pin.sym} 1820 1200 0 1 {name=la98 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold inverter} 2140 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 1200 0 0 {name=la99 lab=CALB}
C {lab_pin.sym} 2120 1170 0 1 {name=la100 lab=CALT}
C {lab_pin.sym} 2120 1230 0 1 {name=la101 lab=VSSA}
C {lab_pin.sym} 2120 1200 0 1 {name=la102 lab=VSSA}
