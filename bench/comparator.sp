* comparator offset after auto-zero, sampler to latch with a successive approximation of the tail

.include build/xschem/sampler.spice
.include build/xschem/preamp.spice
.include build/xschem/latch.spice

* trial timing, 50 ns cycles, trial k starts at t0 + k*period
.param t0=550n period=550n trials=7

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
.include bench/levels.spice
Bsrc nsrc 0 v = {vdd - n2_drop} + 0.02*v(nstep) + v(ntrial)*v(ntail)
Rsrc nsrc out 50
XCADC out 0 cap_cmim w=36.5u l=36.5u m=1

* successive approximation of the tail
* Trials 0 and 1 only bring the holds to their working levels. The first trial after the
* auto-zero leaves hundreds of uV on P - M under mismatch, and the next one still carries a
* tenth of that. Trial 2 puts 0 uV on P - M, and each decision after it moves the next trial
* by half the last move, 160 uV first, up when COMP was low and down when it was high.
* Decision k is held on dk, sampled from COMP 25 to 38 ns into LATCH, so the latch has long
* settled and the next tail is still 30 ns away.
Bdecision ndecision 0 v = min(max((v(comp) - 0.25*{vdd})/(0.5*{vdd}), 0), 1)
Vhold2 hold2 0 pulse(0 1 {t0+2*period+575n} 1n 1n 12n 1)
Vhold3 hold3 0 pulse(0 1 {t0+3*period+575n} 1n 1n 12n 1)
Vhold4 hold4 0 pulse(0 1 {t0+4*period+575n} 1n 1n 12n 1)
Vhold5 hold5 0 pulse(0 1 {t0+5*period+575n} 1n 1n 12n 1)
Bd2 0 d2 i = 1m*v(hold2)*(v(ndecision) - v(d2))
Bd3 0 d3 i = 1m*v(hold3)*(v(ndecision) - v(d3))
Bd4 0 d4 i = 1m*v(hold4)*(v(ndecision) - v(d4))
Bd5 0 d5 i = 1m*v(hold5)*(v(ndecision) - v(d5))
Cd2 d2 0 1p
Cd3 d3 0 1p
Cd4 d4 0 1p
Cd5 d5 0 1p
Rd2 d2 0 1e12
Rd3 d3 0 1e12
Rd4 d4 0 1e12
Rd5 d5 0 1e12
Btrial ntrial 0 v = 160u*u(floor(max(time-t0, 0)/period) - 2.5)*(1 - 2*v(d2))
+ + 80u*u(floor(max(time-t0, 0)/period) - 3.5)*(1 - 2*v(d3))
+ + 40u*u(floor(max(time-t0, 0)/period) - 4.5)*(1 - 2*v(d4))
+ + 20u*u(floor(max(time-t0, 0)/period) - 5.5)*(1 - 2*v(d5))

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
save v(comp) v(p) v(m) v(outp) v(outm) v(out) v(ntrial) v(vdda)

* The control block cannot read .param values, so these lines repeat them.
let t0 = 550n
let period = 550n
let trials = 7
let first = 2
let tstop = t0 + (trials - 1)*period + 620n

* Start from zero with uic, because the floating sample and coupling nodes stop
* the operating point at slow_cold. Steps of up to 0.3 ns scale the held tails by a few
* percent, which leaves the flip point where it is.
tran 0.3n $&tstop uic
meas tran supply find v(vdda) at=1n

* Read COMP at the end of each LATCH pulse and follow the search from these readings. The
* tail that the source applied must be the one that they call for.
let k = 0
let x = 0
let move = 160u
let ones = 0
let zeros = 0
let bad = 0
while k lt trials
  let tread = t0 + k*period + 595n
  let tapplied = t0 + k*period + 200n
  let decision = -1
  let applied = -1
  meas tran decision find v(comp) at=$&tread
  meas tran applied find v(ntrial) at=$&tapplied
  if decision lt -0.5
    let bad = bad + 1
  end
  if decision gt 0.2*supply
    if decision lt 0.8*supply
      let bad = bad + 1
    end
  end
  if abs(applied - x) gt 1u
    let bad = bad + 1
  end
  let bit = decision gt 0.5*supply
  echo trial $&k tail $&x comp $&decision
  if k ge first
    let ones = ones + bit
    let zeros = zeros + 1 - bit
    let x = x + move*(1 - 2*bit)
    let move = move/2
  end
  let k = k + 1
end

* The last move is half a step, so x ends in the middle of the last interval. Unless the
* decisions differ, that interval has an edge that no trial tested, and no figure is printed.
if bad = 0
  if ones gt 0
    if zeros gt 0
      let offset = x
      let offset_uv = abs(offset)*1e6
      echo offset_signed $&offset
      echo offset_uv = $&offset_uv
    end
  end
end
.endc
.end
