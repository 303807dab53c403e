* C_eq bank capacitance at SRC, all cells off and all cells on

Vdd VDDA 0 {vdd}
Vss VSSA 0 0
Vlow TLOW 0 0
Vhigh THIGH 0 {vddd}

* SRC held near the channel's 0.35 V through 1 GOhm, so the resistor is invisible at 10 MHz
Vbias BIAS 0 0.35
Rbias0 BIAS SRC0 1G
Rbias31 BIAS SRC31 1G
Iac0 0 SRC0 dc 0 ac 1
Iac31 0 SRC31 dc 0 ac 1

* thermometer inputs through the logic's 300 Ohm
.subckt drivers T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23
+ T24 T25 T26 T27 T28 T29 T30 LEVEL
R0 LEVEL T0 300
R1 LEVEL T1 300
R2 LEVEL T2 300
R3 LEVEL T3 300
R4 LEVEL T4 300
R5 LEVEL T5 300
R6 LEVEL T6 300
R7 LEVEL T7 300
R8 LEVEL T8 300
R9 LEVEL T9 300
R10 LEVEL T10 300
R11 LEVEL T11 300
R12 LEVEL T12 300
R13 LEVEL T13 300
R14 LEVEL T14 300
R15 LEVEL T15 300
R16 LEVEL T16 300
R17 LEVEL T17 300
R18 LEVEL T18 300
R19 LEVEL T19 300
R20 LEVEL T20 300
R21 LEVEL T21 300
R22 LEVEL T22 300
R23 LEVEL T23 300
R24 LEVEL T24 300
R25 LEVEL T25 300
R26 LEVEL T26 300
R27 LEVEL T27 300
R28 LEVEL T28 300
R29 LEVEL T29 300
R30 LEVEL T30 300
.ends drivers

* code 0
Xdrv0 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19 A20 A21 A22 A23
+ A24 A25 A26 A27 A28 A29 A30 TLOW drivers
Xbank0 SRC0 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19 A20 A21 A22 A23
+ A24 A25 A26 A27 A28 A29 A30 VDDA VSSA ceq_bank

* code 31
Xdrv31 B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 B17 B18 B19 B20 B21 B22 B23
+ B24 B25 B26 B27 B28 B29 B30 THIGH drivers
Xbank31 SRC31 B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 B17 B18 B19 B20 B21 B22 B23
+ B24 B25 B26 B27 B28 B29 B30 VDDA VSSA ceq_bank

.control
save v(SRC0) v(SRC31)
ac lin 1 10meg 10meg
let c_code0_pf = imag(1 / v(SRC0)) / (2 * pi * frequency) * 1e12
let c_code31_pf = imag(1 / v(SRC31)) / (2 * pi * frequency) * 1e12
echo "c_code0_pf = $&c_code0_pf"
echo "c_code31_pf = $&c_code31_pf"
.endc

.end
