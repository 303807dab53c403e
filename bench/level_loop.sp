* level servo loop, opened at VTRIM with the channel around it

vdda vdda 0 {vdd}
vssa vssa 0 0
.include $ROOT/bench/photodiode.spice

* bias as in the channel, spare outputs into diodes
xbias vdda vssa iblna ibeq ibbuf ibstep ibpre iblvl ibdcr bias
xdstep ibstep ibstep vssa vssa sg13_lv_nmos w=2u l=1u ng=1 m=1
xdpre ibpre ibpre vssa vssa sg13_lv_nmos w=2u l=1u ng=1 m=1
xddcr ibdcr ibdcr vssa vssa sg13_lv_nmos w=2u l=1u ng=1 m=1

* VREF from the microcontroller, behind its own output resistance
vref vrefsrc 0 0.6
rvref vrefsrc vref 2k

* controls through a logic output resistance, calibration idle
vrst rstsrc 0 {vddd}
rrst rstsrc rst_n 300
vcal calsrc 0 0
rcal calsrc cal_on 300
von onsrc 0 {vddd}
ron onsrc t_on 300
voff offsrc 0 0
roff offsrc t_off 300

* signal path at code 16, dark 2.0 pF diode, ADC load
xpd vdda in light photodiode cpd=2e-12
vlight light 0 0
xlna in n1 iblna vdda vssa rst_n vb lna
xeq n1 n2 src ibeq vdda vssa rst_n vtg eq
xbank src t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on
+ t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off
+ vdda vssa ceq_bank
xbuf n2 out out ibbuf vdda vssa buffer
xadc out vssa cap_cmim w=36.5u l=36.5u m=1
xwin in vssa cparasitic c=10f
xwn1 n1 vssa cparasitic c=20f
xwn2 n2 vssa cparasitic c=20f
xwsrc src vssa cparasitic c=60f
xwout out vssa cparasitic c=60f

* The servo output holds 20 pF and the trim gate is a small capacitance, so the loop
* is cut there: the inductor closes it for DC and the capacitor drives the gate side.
xlevel n2 vto iblvl rst_n cal_on vref vdda vssa level
lcut vto vtg 1e9
ccut drive vtg 1
vdrive drive 0 dc 0 ac 1

.control
save v(vto) v(vtg) v(n2)
op
let n2_v = v(n2)
echo "n2_v = $&n2_v"
ac dec 40 1 100meg
let loop = -v(vto) / v(vtg)
let loopdb = db(loop)
let loopphase = cph(loop) * 180 / pi
let lowdb = loopdb[0]
echo "loop_gain_db = $&lowdb"

* A failed meas keeps the old value, so fu starts below any crossing.
let fu = -1
meas ac fu when loopdb=0 fall=1
if fu > 0 & lowdb > 0
  meas ac phaseu find loopphase at=fu
  let pm = 180 + phaseu
  let fu_khz = fu / 1e3
  echo "phase_margin_deg = $&pm"
  echo "unity_gain_khz = $&fu_khz"
else
  echo "no unity-gain crossing"
end
.endc

.end
