* Equalizer gain from N1 to N2 at 10 MHz and 200 kHz, and N2 at rest

Vdd VDDA 0 {vdd}
Vss VSSA 0 0
Vlogic LOGIC 0 {vddd}
Rrst LOGIC RST_N 300

* bias current as the bias cell's PMOS output delivers it
Ib VDDA IB dc 20u

* input stage as a source behind R_L1
Vin DRIVE 0 dc 1.0 ac 1
Rl1 DRIVE N1 775

Xdut N1 N2 SRC IB VDDA VSSA RST_N VTRIM eq

* bank at a mid code, and the buffer's input
Cbank SRC VSSA 4p
Cbuf N2 VSSA 0.3p

* The level servo holds N2 n2_drop below VDDA within about 15 mV. Its 1 F keeps the loop
* below 1 Hz, so it is out of the AC figures. Its output is clamped to the supplies and its DC
* gain is kept to 1000, because at 1e9 ngspice found no operating point.
.include bench/levels.spice
Vref REF 0 {vdd - n2_drop}
Gservo 0 SERVO N2 REF 1
Cservo SERVO 0 1
Rservo SERVO 0 1k
Btrim VTRIM 0 v = {vdd} * (1 + tanh(v(SERVO))) / 2

.control
save v(n1) v(n2) v(vtrim) v(src)
op
let n2_dc_v = v(n2)
let vtrim_v = v(vtrim)
let src_dc_v = v(src)
echo "n2_dc_v = $&n2_dc_v"
echo "vtrim_v = $&vtrim_v"
echo "src_dc_v = $&src_dc_v"
ac lin 1 200k 200k
let gain_200k = mag(v(n2) / v(n1))
echo "gain_200k = $&gain_200k"
ac lin 1 10meg 10meg
let gain_10m = mag(v(n2) / v(n1))
echo "gain_10m = $&gain_10m"
.endc

.end
