* bias start-up from a slow supply ramp against a 1 us ramp

.param ramp=20u

* The row's ramp on one copy, the 1 us ramp of bias_startup on a second copy; every node
* starts at zero
Vdd VDDA 0 PWL(0 0 {ramp} {vdd})
Vref VREF 0 PWL(0 0 1u {vdd})
Vss VSSA 0 0
.csparam tstop={ramp + 20u}

* bias with the loads of bias_startup, currents through probes
.subckt loaded_bias VDD VSS
Xbias VDD VSS IBLNA IBEQ IBBUF IBSTEP IBPRE IBLVL IBDCR bias
Vlna IBLNA LNADIODE 0
XDLNA LNADIODE LNADIODE VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
Veq IBEQ EQDIODE 0
XDEQ EQDIODE EQDIODE VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XDBUF IBBUF IBBUF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XDSTEP IBSTEP IBSTEP VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XDDCR IBDCR IBDCR VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XDPRE IBPRE IBPRE VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XDLVL IBLVL IBLVL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends

Xslow VDDA VSSA loaded_bias
Xref VREF VSSA loaded_bias

.control
save time i(v.xslow.vlna) i(v.xslow.veq) i(v.xref.vlna) i(v.xref.veq)
+ v(xslow.xbias.su) v(xslow.xbias.su2) v(xref.xbias.su) v(xref.xbias.su2)
let tstep = tstop / 2000
tran $&tstep $&tstop uic

* currents and start-up gates over the last microsecond
let tfrom = tstop - 1e-6
meas tran ilna avg i(v.xslow.vlna) from=$&tfrom to=$&tstop
meas tran ieq avg i(v.xslow.veq) from=$&tfrom to=$&tstop
meas tran ilna_ref avg i(v.xref.vlna) from=$&tfrom to=$&tstop
meas tran ieq_ref avg i(v.xref.veq) from=$&tfrom to=$&tstop
meas tran su avg v(xslow.xbias.su) from=$&tfrom to=$&tstop
meas tran su2 avg v(xslow.xbias.su2) from=$&tfrom to=$&tstop
meas tran su_ref avg v(xref.xbias.su) from=$&tfrom to=$&tstop
meas tran su2_ref avg v(xref.xbias.su2) from=$&tfrom to=$&tstop

* A reference stuck near zero prints no current figure.
if ilna_ref > 5e-6 and ieq_ref > 5e-6
  let lna_error = abs(ilna / ilna_ref - 1) * 100
  let eq_error = abs(ieq / ieq_ref - 1) * 100
  echo "beta_error_pct = $&lna_error"
  echo "vgs_error_pct = $&eq_error"
else
  echo "1 us reference did not start: IBLNA = $&ilna_ref A, IBEQ = $&ieq_ref A"
end
let iout = ieq * 1e6
echo "vgs_iout_ua = $&iout"
let iout = ilna * 1e6
echo "beta_iout_ua = $&iout"

* highest start-up gate of both copies
compose gates values $&su $&su2 $&su_ref $&su2_ref
let gate = vecmax(gates) * 1e3
echo "startup_gate_mv = $&gate"
.endc

.end
