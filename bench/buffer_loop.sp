* buffer loop gain with the ADC load

Vdd VDDA 0 {vdd}
Vss VSSA 0 0

* bias as in the channel, spare outputs into diodes
Xbias VDDA VSSA IBLNA IBEQ IBBUF IBSTEP IBPRE IBLVL IBDCR bias
XDLNA IBLNA IBLNA VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XDEQ IBEQ IBEQ VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XDSTEP IBSTEP IBSTEP VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XDDCR IBDCR IBDCR VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XDPRE IBPRE IBPRE VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XDLVL IBLVL IBLVL VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1

* equalizer output level, held at VDDA - n2_drop by the level servo, through its output resistance
.include bench/levels.spice
Vin SRC VSSA {vdd - n2_drop}
XRS SRC INP VSSA rppd w=2u l=6.4u m=1 b=0

* buffer on its own supply probe
Vprobe VDDA VDDBUF 0
Xbuf INP INN OUT IBBUF VDDBUF VSSA buffer

* ADC input, 2 pF of MIM
XCL OUT VSSA cap_cmim w=36u l=36u m=1

* Loop closed for DC by the inductor and opened for AC, driven at INN.
Lloop OUT INN 1k
Cdrive DRIVE INN 1
Vdrive DRIVE VSSA 0 AC 1

.control
save v(OUT) v(INN) i(Vprobe)
op
let idd = i(Vprobe) * 1e3
echo "idd_ma = $&idd"

ac dec 100 1k 20g
let loop = -v(OUT) / v(INN)
let loopdb = db(loop)
let loopphase = cph(loop) * 180 / pi

* An unbiased buffer still crosses 0 dB near 40 kHz on leakage, so a
* crossing below 10 MHz prints no margin.
let fu = -1
meas ac fu when loopdb=0 fall=1
if fu > 1e7
  meas ac phaseu find loopphase at=fu
  let pm = 180 + phaseu
  let gbw = fu / 1e6
  echo "phase_margin_deg = $&pm"
  echo "gbw_mhz = $&gbw"
else
  echo "no unity-gain crossing above 10 MHz"
end
.endc

.end
