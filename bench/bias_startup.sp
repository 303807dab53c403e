* bias start-up from a supply ramp

* supply ramp, all nodes start at zero
Vdd VDDA 0 PWL(0 0 1u {vdd})
Vss VSSA 0 0

Xbias VDDA VSSA IBLNA IBEQ IBBUF IBSTEP IBPRE IBLVL IBDCR bias

* receiving diodes, IBLNA (constant-gm core) and IBEQ (V_GS / R loop) through current probes
Vprobe IBLNA LNADIODE 0
XDLNA LNADIODE LNADIODE VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
Vprobeq IBEQ EQDIODE 0
XDEQ EQDIODE EQDIODE VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XDBUF IBBUF IBBUF VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XDSTEP IBSTEP IBSTEP VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XDDCR IBDCR IBDCR VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XDPRE IBPRE IBPRE VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1
XDLVL IBLVL IBLVL VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 m=1

.control
save time i(Vprobe) i(Vprobeq) i(Vdd)
tran 2n 10u uic

* settled value over the last microsecond
meas tran ifinal avg i(Vprobe) from=9u to=10u
meas tran iqfinal avg i(Vprobeq) from=9u to=10u
meas tran iddfinal avg i(Vdd) from=9u to=10u

* A reference stuck near zero current must print no figure.
if ifinal > 5e-6
  let deviation = abs(i(Vprobe) / ifinal - 1)
  let outside = time * (deviation gt 0.05)
  let startup = vecmax(outside) * 1e6
  echo "startup_us = $&startup"
  let iout = ifinal * 1e6
  echo "iout_ua = $&iout"
  let idd = -iddfinal * 1e6
  echo "idd_ua = $&idd"
else
  echo "reference did not start: IBLNA = $&ifinal A"
end
if iqfinal > 5e-6
  let deviation = abs(i(Vprobeq) / iqfinal - 1)
  let outside = time * (deviation gt 0.05)
  let startup = vecmax(outside) * 1e6
  echo "vgs_startup_us = $&startup"
  let iout = iqfinal * 1e6
  echo "vgs_iout_ua = $&iout"
else
  echo "V_GS / R loop did not start: IBEQ = $&iqfinal A"
end
.endc

.end
