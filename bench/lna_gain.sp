* Input stage gain from IN to N1 at 10 MHz, and N1 at rest

Vdd VDDA 0 {vdd}
Vss VSSA 0 0
Vlogic LOGIC 0 {vddd}
Rrst LOGIC RST_N 300

* bias current as the bias cell's PMOS output delivers it
Ib VDDA IB dc 20u

* 2 pF photodiode, and a small-signal current so that v(n1)/v(in) leaves out the input pole
Xpd VDDA IN cap_cmim w=36.5u l=36.5u
Iin 0 IN dc 0 ac 1

Xdut IN N1 IB VDDA VSSA RST_N VB lna

* equalizer input and the wire to it
Cload N1 VSSA 0.3p
Xwire N1 VSSA cparasitic c=20f

.control
save v(in) v(n1)
op
let n1_dc_v = v(n1)
echo "n1_dc_v = $&n1_dc_v"
ac lin 1 10meg 10meg
let a1 = mag(v(n1) / v(in))
echo "a1 = $&a1"
.endc

.end
