* bias start-up from a slow supply ramp against a 1 us ramp

.param ramp=20u

* The row's ramp on one copy, the 1 us ramp of bias_startup on a second copy; every node
* starts at zero
Vdd VDDA 0 PWL(0 0 {ramp} {vdd})
Vref VREF 0 PWL(0 0 1u {vdd})
Vss VSSA 0 0
.csparam tstop={ramp + 20u}

* loads as in bias_startup, currents through probes
Xbias VDDA VSSA IBLNA IBEQ IBBUF IBSTEP IBPRE IBLVL IBDCR bias
Vlna IBLNA LNADIODE 0
XDLNA LNADIODE LNADIODE VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
Veq IBEQ EQDIODE 0
XDEQ EQDIODE EQDIODE VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XDBUF IBBUF IBBUF VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XDSTEP IBSTEP IBSTEP VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XDDCR IBDCR IBDCR VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XDPRE IBPRE IBPRE VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XDLVL IBLVL IBLVL VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1

Xref VREF VSSA RLNA REQ RBUF RSTEP RPRE RLVL RDCR bias
Vrlna RLNA RLNADIODE 0
XRDLNA RLNADIODE RLNADIODE VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
Vreq REQ REQDIODE 0
XRDEQ REQDIODE REQDIODE VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XRDBUF RBUF RBUF VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XRDSTEP RSTEP RSTEP VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XRDDCR RDCR RDCR VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XRDPRE RPRE RPRE VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XRDLVL RLVL RLVL VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1

.control
save time i(Vlna) i(Veq) i(Vrlna) i(Vreq) v(xbias.su) v(xbias.su2) v(xref.su) v(xref.su2)
let tstep = tstop / 2000
tran $&tstep $&tstop uic

* currents and start-up gates over the last microsecond
let tfrom = tstop - 1e-6
meas tran ilna avg i(Vlna) from=$&tfrom to=$&tstop
meas tran ieq avg i(Veq) from=$&tfrom to=$&tstop
meas tran ilna_ref avg i(Vrlna) from=$&tfrom to=$&tstop
meas tran ieq_ref avg i(Vreq) from=$&tfrom to=$&tstop
meas tran su avg v(xbias.su) from=$&tfrom to=$&tstop
meas tran su2 avg v(xbias.su2) from=$&tfrom to=$&tstop
meas tran su_ref avg v(xref.su) from=$&tfrom to=$&tstop
meas tran su2_ref avg v(xref.su2) from=$&tfrom to=$&tstop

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

* start-up gates of both copies, highest first
let gate = su
if su2 > gate
  let gate = su2
end
if su_ref > gate
  let gate = su_ref
end
if su2_ref > gate
  let gate = su2_ref
end
let gate = gate * 1e3
echo "startup_gate_mv = $&gate"
.endc

.end
