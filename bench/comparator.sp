* comparator offset after auto-zero, sampler to latch with a slow tail ramp

.include build/xschem/sampler.spice
.include build/xschem/preamp.spice
.include build/xschem/latch.spice

* trial timing, 50 ns cycles, trial k starts at t0 + k*period
.param t0=550n period=550n trials=16
.param xfirst=-300u xlast=300u
.param xstep={(xlast-xfirst)/(trials-1)}

* supply and preamp bias
VDDA vdda 0 {vdd}
XMB1 nbias nbias vdda vdda sg13_lv_pmos w=8u l=1u ng=1 m=1
XMB2 ib nbias vdda vdda sg13_lv_pmos w=8u l=1u ng=1 m=1
XRB nbias 0 0 rhigh w=0.5u l=11u m=1 b=0

* buffer output model at the level that the servo sets, 20 mV step with tail x(k)
* The tail lands 30 ns after each edge, after the early hold and before the late one,
* so the joined difference P - M equals x(k) exactly.
Vstep nstep 0 pulse(0 1 {t0+50n} 2n 2n 248n {period})
Vtail ntail 0 pulse(0 1 {t0+80n} 5n 5n 245n {period})
Bsrc nsrc 0 v = 0.76 * {vdd} + 0.02*v(nstep) + (xfirst + xstep*floor(max(time-t0, 0)/period))*v(ntail)
Rsrc nsrc out 50
XCADC out 0 cap_cmim w=36.5u l=36.5u m=1

* registered controls, 200 ps edges through 300 ohm
Vcal cal0 0 pwl(0 0 50n 0 50.2n {vdd})
Vaz az0 0 pulse(0 {vdd} 350n 200p 200p 199.8n 1)
Ver er0 0 pulse(0 {vdd} {t0+50n} 200p 200p 49.8n {period})
Vlr lr0 0 pulse(0 {vdd} {t0+100n} 200p 200p 149.8n {period})
Vef ef0 0 pulse(0 {vdd} {t0+300n} 200p 200p 49.8n {period})
Vlf lf0 0 pulse(0 {vdd} {t0+350n} 200p 200p 149.8n {period})
Vjoin join0 0 pulse(0 {vdd} {t0+500n} 200p 200p 99.8n {period})
Vlatch latch0 0 pulse(0 {vdd} {t0+550n} 200p 200p 49.8n {period})
Vsel sel0 0 {vdd}
Rcal cal0 cal 300
Raz az0 az 300
Rer er0 er 300
Rlr lr0 lr 300
Ref ef0 ef 300
Rlf lf0 lf 300
Rjoin join0 join 300
Rlatch latch0 latch 300
Rsela sel0 sela 300
Rselb sel0 selb 300

* decision path, VCM tied to OUT as in the channel
Xsampler out er lr ef lf sela selb join p m vdda 0 sampler
Xpreamp p m out az cal outp outm ib vdda 0 preamp
Xlatch outp outm latch comp vdda 0 latch

* logic input on COMP
XMLN compb comp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMLP compb comp vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1

.control
save v(comp) v(p) v(m) v(outp) v(outm) v(out)

* The control block cannot read .param values, so these lines repeat them.
let t0 = 550n
let period = 550n
let trials = 16
let xfirst = -300u
let xlast = 300u
let xstep = (xlast - xfirst)/(trials - 1)
let tstop = t0 + (trials - 1)*period + 620n

* Start from zero with uic, because the floating sample and coupling nodes stop
* the operating point at slow_cold. Steps of up to 0.3 ns scale the held tails by a few
* percent, which leaves the flip point where it is.
tran 0.3n $&tstop uic

* read COMP at the end of each LATCH pulse
let k = 0
let previous = -1
let rises = 0
let falls = 0
let bad = 0
let flip = -1
while k lt trials
  let tread = t0 + k*period + 595n
  let decision = -1
  meas tran decision find v(comp) at=$&tread
  if decision lt 0
    let bad = bad + 1
  end
  let bit = decision gt 0.6
  echo trial $&k comp $&decision
  if previous = 0
    if bit = 1
      let rises = rises + 1
      let flip = k
    end
  end
  if previous = 1
    if bit = 0
      let falls = falls + 1
    end
  end
  let previous = bit
  let k = k + 1
end

* one clean 0 to 1 flip inside the ramp, otherwise no figure
if rises = 1
  if falls = 0
    if bad = 0
      let offset = xfirst + (flip - 0.5)*xstep
      let offset_uv = abs(offset)*1e6
      echo offset_signed $&offset
      echo offset_uv = $&offset_uv
    end
  end
end
.endc
.end
