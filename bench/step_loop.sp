* step source regulation loop with Tian's probe in the OTA's feedback input
* bench/step_loop.tcl supplies step_source_cut, the run's own step_source with
* MIA's gate moved to a port of its own (FBG) and FB brought out beside it.

vdda vdda 0 {vdd}
vssa vssa 0 0

* bias as in the channel, spare outputs into diodes
xbias vdda vssa iblna ibeq ibbuf ibstep ibpre iblvl ibdcr bias
xdeq ibeq ibeq vssa vssa sg13_lv_nmos w=2u l=1u ng=1 m=1
xdbuf ibbuf ibbuf vssa vssa sg13_lv_nmos w=2u l=1u ng=1 m=1
xdpre ibpre ibpre vssa vssa sg13_lv_nmos w=2u l=1u ng=1 m=1
xdlvl iblvl iblvl vssa vssa sg13_lv_nmos w=2u l=1u ng=1 m=1
xddcr ibdcr ibdcr vssa vssa sg13_lv_nmos w=2u l=1u ng=1 m=1

* IN as in the channel
* N1 sits behind M2's cascode, so its load does not reach IN and it gets its wire load only.
xlna in n1 iblna vdda vssa rst_n vb lna
xwin in vssa cparasitic c=10f
xwn1 n1 vssa cparasitic c=20f
xpd vdda in light photodiode cpd=2e-12
vlight light 0 0

* VREF from the microcontroller, behind its own output resistance
vref vrefsrc 0 0.6
rvref vrefsrc vref 2k

* controls through a logic output resistance
.param step_on=1
vcal cal_onsrc 0 {vddd}
rcal cal_onsrc cal_on 300
vstep stepsrc 0 {step_on * vddd}
rstep stepsrc step 300
vrst rst_nsrc 0 {vddd}
rrst rst_nsrc rst_n 300

* step source, its output current sensed on the way into IN
xstep instep vref step cal_on ibstep vdda vssa fb fbg step_source_cut
vsense instep in 0

* Tian's probe: vloop sits in the cut wire with FB on its + side, iloop feeds FB.
* Both are zero at DC and every device keeps its own nodes, so the operating
* point and the loading on both sides of the cut stay as in the channel.
vloop fb fbg dc 0 ac 0
iloop 0 fb dc 0 ac 0

.control
save v(fb) i(vloop) i(vsense)
set worst_pm = 1000
set worst_fu = -1

foreach level 1 0
  alterparam step_on = $level
  reset
  if $level = 1
    set state = high
  else
    set state = low
  end

  op
  let step_ua = i(vsense) * 1e6
  let fb_v = v(fb)
  echo "step_{$state}_ua = $&step_ua"
  echo "fb_{$state}_v = $&fb_v"

  * voltage injection, then current injection
  alter vloop acmag = 1
  alter iloop acmag = 0
  ac dec 40 10 10g
  let vx = v(fb)
  let ix = i(vloop)
  set first = $curplot
  alter vloop acmag = 0
  alter iloop acmag = 1
  ac dec 40 10 10g
  let loop = -1 / (1 - 1 / (2 * ({$first}.ix * v(fb) - {$first}.vx * i(vloop)) + {$first}.vx + i(vloop)))
  let loopdb = db(loop)
  let loopphase = cph(loop) * 180 / pi
  let lowdb = loopdb[0]
  echo "loop_gain_{$state}_db = $&lowdb"

  * A failed meas keeps the old value, so fu starts below any crossing, and a loop
  * whose low-frequency gain is not positive and real gets no margin.
  let fu = -1
  meas ac fu when loopdb=0 fall=1
  * A loop gain that comes back above unity later gets no margin either.
  if fu > 0
    let late = (real(frequency) gt 1.01 * fu) * (loopdb + 1000) - 1000
    let late_peak = vecmax(late)
  else
    let late_peak = 1
  end
  if fu > 0 & real(loop[0]) > 0 & lowdb > 0 & late_peak < 0
    meas ac phaseu find loopphase at=fu
    let pm = 180 + phaseu
    let fu_mhz = fu / 1e6
    echo "phase_margin_{$state}_deg = $&pm"
    echo "unity_gain_{$state}_mhz = $&fu_mhz"

    * gain margin at the first -180 degree crossing above unity gain
    let f180 = -1
    meas ac f180 when loopphase=-180 cross=1 from=$&fu
    if f180 > 0
      meas ac db180 find loopdb at=f180
      let gain_margin = -db180
      echo "gain_margin_{$state}_db = $&gain_margin"
    end
    if pm < $worst_pm
      set worst_pm = "$&pm"
      set worst_fu = "$&fu_mhz"
    end
  else
    echo "no unity-gain crossing with STEP $state"
    set worst_pm = -1000
  end
end

* the worse state, or nothing if either lacked a crossing
if $worst_pm > -1000
  echo "phase_margin_deg = $worst_pm"
  echo "unity_gain_mhz = $worst_fu"
end
.endc

.end
