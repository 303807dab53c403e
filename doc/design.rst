Design notes
============

Signal path
-----------

The photocurrent flows into IN and through R_in (rhigh, about 15 kOhm) to V_B,
the gate of a diode-connected replica of M1 at a tenth of its size. R_in and the
diode capacitance form the input pole, near 5 MHz with the 2.0 pF diode. V_B
carries 10 pF, because the replica's own 1.6 kOhm would otherwise make the pole
a little different from a single pole, and no C_eq cancels that.

M1 (60/0.13 um, about 0.9 mA) has an rppd source resistor with gm1 R_s near
0.8, for second-order linearity. M2 cascodes it, and a PMOS bleed of 0.7 mA
feeds the cascode node, so R_L1 (775 Ohm) carries only about 0.2 mA and N1
sits near 1.0 V at tt. The gain from IN to N1 is about 3.6.

The equalizer M3 (200/0.2 um, about 0.5 mA) has R_eq (5.3 kOhm, rhigh) and
the bank in its source, with a cascoded sink carrying most of its current.
Its drain is N2, where R_L2 (1.35 kOhm) is the load and a PMOS bleed and the
level trim supply the rest of M3's current. R_f (about 120 kOhm) ties N2 back
to N1 for the DC levels. The zero 1/(R_eq C_eq) cancels the input pole when
C_eq = R_in C_T / R_eq. The class-AB buffer follows at unity gain.

The first circuit had a cascode M4 above M3 with its gate on VDDA. At 1.08 V
and 105 C that stack did not fit: M4 wanted N2 above about 0.86 V and the
buffer's input below about 0.81 V, and the sink had no room under SRC. The
cascode is gone, and the level servo now holds N2 0.36 V below VDDA at every
corner. M3 then keeps 68 to 170 mV above its saturation voltage over the
corners, the crossings and the hot low-supply rows (eq_margin_v of the
receiver and THD benches), the bleed and the trim have
0.36 V, and the buffer's output PMOS has as much. The price is M3's output
resistance, about R_L2 without the cascode: where C_eq shorts R_eq it no
longer multiplies it, the load of N2 falls above about 10 MHz, and the
bandwidth with the 2.0 pF diode is about 95 MHz at the sign-off corners and
72 to 77 MHz with wcs passives at 1.08 V and 105 C, below the 80 MHz
required (doc/failures.rst, "Bandwidth with wcs passives at 1.08 V and
105 C").

The sink MSK (1280/4 um, 21 times the reference MNB) and its cascode MSKC
(320/1 um) share what is left below SRC. SRC falls by about 60 mV at the
bottom of the THD signal and about 120 mV at the bottom of the calibration
step, and at 105 C neither device gets its V_DSAT below about 0.15 V, so the
sink is wide for a low V_DSAT and long for its output resistance, which stays
above 20 R_eq at 105 C. MSKC's gate VCS comes from the diode MCD (2.4/1 um),
fed with 20 uA by MPC. MCD sets the split: at the hot low-supply points the
sink keeps about 40 mV at rest and its cascode the rest, so that at the
bottom of the signal both are still saturated.

The bias mirrors of the input stage and the equalizer reach their gates
through about 110 kOhm with 5 pF (6 pF for the sink). Without this filter the bias
noise, copied up to 35 times by the bleeds and the sink, dominated the input
noise. A switch across each filter resistor is closed while RST_N is low, so the
gates follow their references during power-up and have settled when calibration
starts. Each block takes RST_N through its own inverters.

Bias
----

The bias cell has two references. A constant-gm beta multiplier with an rppd
resistor biases the input stage, the step source, the preamplifier and the
level servo, so that gm1 R_s, and with it A1 and the noise, hold over the
corners. Its current rises from 13 uA at slow_cold to 30 uA at fast_hot. The
equalizer and the buffer need no constant gm, and at 105 C every extra uA
costs headroom, so they take their 20 uA from a V_GS/R loop: M1C (4/2 um)
sets its own V_GS across RC (rppd, about 31 kOhm), and M2C closes the loop
through a PMOS mirror. That current falls a little at hot where the
constant-gm current rises, and stays between 16 and 21 uA over the corners
and crossings. Each loop has its own start-up device, and bias_startup shows
both within 5 % after a supply ramp.

Level servo
-----------

N2 is set by the small difference between M3's current and the equalizer's
bleed, and a few per cent of either moves it across the buffer's range. The
level servo (xschem/level.sch) holds N2 at VDDA - 0.6 VREF. Its NMOS pair in weak
inversion compares NH, which a divider takes from N2, VREF and VDDA as
(2 N2 + 1.2 VREF + 0.69 VDDA) / 4.89, with VT = 0.55 VDDA from a second divider,
so that the two are equal when N2 = VDDA - 0.6 VREF. The difference is
integrated on 20 pF, and the output drives MPT, a trim PMOS beside the fixed
bleed MPBL at N2. We chose a fixed drop below VDDA because every limit on N2
at the top is referred to VDDA (the buffer's output PMOS and the bleeds), while
M3 needs N2 only a V_DSAT above SRC, which sits well below at every corner.
VREF gives that drop without a temperature coefficient of its own. The drop
is 0.36 V rather than the window's middle (about 0.3 V), because the
sampler's switches see OUT at the same level: at fast_hot the comparator's
offset under mismatch grew from 150 to above 170 uV as OUT rose towards
VDDA - 0.3 V (comparator bench).

The servo's tail is about 0.1 to 0.2 uA, which puts its loop crossover
between 2 and 8 kHz (level_loop bench), far below the 200 kHz edge of the
flatness band. While RST_N is low the tail gets 10 uA more and two wider
mirror devices join the 0.5/8 um load, so the servo settles within the
power-up time, and while CAL_ON is high a transmission gate holds its
output, so it cannot answer the calibration step. The 0.5/8 um load keeps the
mirror's diode above 4 kT/q at 105 C, which removed the 30 mV offset that a
2/2 um load had there. N2 settles within 9 mV of its target at the corners
and crossings (.op, doc/failures.rst, "Level servo at a fixed drop from VDDA").

C_eq bank
---------

The bank is C_min = 1.2 pF plus 31 thermometer cells, cell k being
C_min r^k (r - 1) with r = 1.065, so code k gives C_min r^k, from 1.2 to
8.5 pF. The fixed capacitor is drawn 150 fF short of C_min, because the drawn
bank adds about that much at code 0 (bottom plates of the off cells and the
SRC strap). Each cell's bottom plate goes to VDDA through a PMOS switch behind its
own inverter. A thermometer bank stays monotonic under any mismatch. The
schematic is written by ceq_bank.tcl.

At tt the best codes are 27 with the 2.0 pF diode and 2 with the 0.52 pF one.

Output buffer
-------------

The buffer (xschem/buffer.sch) follows N2 at unity gain into OUT, which drives
the 2 pF ADC and the calibration sampler. It was sized for N2 at VDDA - 0.3 V,
with an input range that reaches VDDA - 0.1 V at every corner, and the channel
now holds N2 at VDDA - 0.36 V, which leaves the output PMOS about 60 mV more
than the table below gives. The NMOS pair
M1/M2 (40/0.2 um, 100 uA each) therefore works into two fold nodes, F1 and F2,
that sit only about one saturation voltage below VDDA. The PMOS sources MS1
and MS2 (9 units of 20 uA) feed them, and the cascodes MC1 and MC2 (48/0.13
um) carry the remaining 95 uA on. MC1 delivers it to A, the gate of the output
PMOS MP. MC2 delivers it to the NMOS summing mirror MM1/MM2, which takes it
back out of B, the gate of MN. Between A and B the floating pair MF1/MF2,
biased by the replica chains MPR/MF1R and MNR/MF2R, holds the output stage at
0.5 mA at tt (MP and MN are 15 times MPR and MNR). C1 and C2 (0.32 pF) with R1
and R2 (1.2 kOhm) are the Miller capacitors from OUT to both gates.

The cascode gate PCAS comes from MCD, a quarter of MC1, stacked on MCT, a
short PMOS that runs in triode at 20 uA. F1 and F2 then sit at PT, and MCT's
drop follows the saturation voltage of the sources over process, temperature
and bias current. MS1 and MS2 stay 1 to 63 mV above saturation at the
corners of the table below. MPB, the unit diode of the sources, sits behind
MPBC, so that it sees the same V_DS as MS1.

Two voltage budgets set most of the sizes. Above A, the V_SG of MP has to
cover the drops of MS1 and MC1. That is tightest at 105 C with fast devices,
where both sit near the 0.18 to 0.2 V floor of PMOS saturation, so MP runs
at a fairly high current density (96/0.13 um). Its own V_DSAT still leaves 65 mV
with OUT at VDDA - 0.3 V at fast_hot. At 1.08 V and -40 C the opposite
happens. MP, MN and the floating pair do not fit in the supply at the nominal
current, MF1 starves and the NMOS loop alone sets the output current. MF2 is
four replicas of MF2R wide, so that it still matches MF2R when it carries all
of the class-AB current, and the output stage keeps about 0.19 mA there. MN
has L = 0.3 um, because its lower threshold gives the floating pair more room
when cold.

.. list-table:: Buffer with the 2 pF load. Phase margin, unity-gain frequency and supply current from the buffer_loop bench (signoff sim, schematic). The least V_DS - V_DSAT of M1 and M2 and that of MP come from hand runs of the same deck, one .op at each INP level. OUT follows INP within 3 mV.
   :header-rows: 1

   * - Corner
     - Phase margin
     - GBW
     - IDD
     - Pair, INP at VDDA - 0.1 V
     - Pair, VDDA - 0.3 V
     - MP, OUT at VDDA - 0.3 V
     - MP, VDDA - 0.25 V
   * - tt
     - 73.8 deg
     - 383 MHz
     - 0.98 mA
     - 221 mV
     - 395 mV
     - 126 mV
     - 75 mV
   * - slow_cold
     - 66.8 deg
     - 248 MHz
     - 0.46 mA
     - 375 mV
     - 553 mV
     - 185 mV
     - 134 mV
   * - fast_hot
     - 74.3 deg
     - 502 MHz
     - 1.69 mA
     - 59 mV
     - 230 mV
     - 65 mV
     - 12 mV
   * - fast_hot_low_supply
     - 75.7 deg
     - 382 MHz
     - 1.28 mA
     - 60 mV
     - 230 mV
     - 84 mV
     - 32 mV
   * - slow_hot_low_supply
     - 69.5 deg
     - 313 MHz
     - 0.94 mA
     - 185 mV
     - 358 mV
     - 113 mV
     - 62 mV
   * - slow_bcs_cold_low_supply
     - 59.6 deg
     - 316 MHz
     - 0.54 mA
     - 369 mV
     - 547 mV
     - 184 mV
     - 133 mV
   * - fast_wcs_cold_high_supply
     - 78.8 deg
     - 423 MHz
     - 0.96 mA
     - 255 mV
     - 431 mV
     - 141 mV
     - 90 mV

The tail MT stays saturated down to VDDA - 0.4 V at the input, and is 6 mV
short of it at VDDA - 0.45 V with slow devices at 105 C and 1.08 V. The input
noise from 1 to 80 MHz is 73 uV rms at tt (16 nV/rtHz at 1 MHz, 8 to 9 nV/rtHz
from 10 to 80 MHz, from .noise of the follower), and MS1 and MS2 give about
half of its power. Noise on PB and IB reaches F1 and F2 equally and cancels
between A and B. With 20 mV peak-to-peak at 10 MHz on OUT, HD2 is -87 to
-94 dB at the seven corners of the table.

The unity-gain frequency follows IB. With IB held at 20 uA by an ideal source,
the least phase margin over the same corners is 58 degrees, and at 25 uA it is
56 degrees. At 32 uA it falls to 49 degrees at 930 MHz with fast devices, wcs
passives, 1.32 V and -40 C, so a bias cell that delivers more than about 25 uA
when cold needs this margin checked again. At 12 uA the unity-gain frequency
at tt is 250 MHz.

Calibration
-----------

With the input dark, the step source (VREF across a 165 kOhm rppd, copied by
a PMOS mirror at 0.65) switches about 2.4 uA into IN at tt. R_ref is rppd, so
the step at IN follows R_in over temperature: it is about 15 % larger at
-40 C, where the small diode's tail is smallest, and 18 % smaller at 105 C,
where the sink has least room below SRC. When the zero sits above the input
pole, OUT keeps rising after the step, so the tail says which way the code
must move. The sampler holds OUT on four 1 pF capacitors: early and late after
the step rises, and after it falls. The early holds time themselves from the
control's edge. The averaging resistor is bypassed for the first 5 ns, then
OUT is averaged for about 10 ns and held. A late hold tracks OUT for 150 ns
through an RC of about 12 ns. JOIN shares charge between late-rise and
early-fall on one side and early-rise and late-fall on the other, which
doubles the linear tail and cancels even-order tails. The auto-zeroed
preamplifier and the StrongARM latch then decide. While LF is high a switch
shorts P to M, so the preamplifier starts every trial from zero rather than
from the last decision.

The sequencer (rtl/cal_seq.sv) runs a 5-bit successive approximation, with
one trial for bits 4 to 2 and two trials, on separate capacitor sets, for bits 1
and 0, and holds the result as it is. The first cut added one code to the
result, but the search alone lands within one code of the flattest code at
every corner (doc/failures.rst, "Added code at fast_hot").

RST_N resets the sequencer at once, but its release passes two flops clocked
by CLK before the schedule below starts. RST_N can therefore rise at any phase
of the clock. A release that coincides with a rising edge is taken by that
edge or the next one, which moves the whole schedule by at most one cycle.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Action
   * - Reset release
     - 2
     - the synchronizer takes the release, outputs as in reset
   * - Power-up
     - 6
     - CAL_ON high, code 16
   * - Auto-zero
     - 4
     - AZ high
   * - Bits 4 to 2
     - 13 each
     - set the trial code, settle, STEP high with ER then LR, STEP low
       with EF then LF, JOIN, LATCH
   * - Bits 1 and 0
     - 24 each
     - the same with two trials, the first on set A and the second on set B
   * - Finish
     - 2
     - the result, CAL_ON low, then CAL_DONE high

That is 101 cycles. CAL_DONE rises on the 101st rising edge after the
release, at most 5.05 us later at 20 MHz. With CAL_EN low the code follows
CODE_IN from the third edge.

Preamplifier
~~~~~~~~~~~~

The preamplifier has two NMOS stages with resistor loads. Capacitors couple
each stage to the next and hold its output offset while AZ is high
(output-offset storage). Its inputs sit at OUT's level, VDDA - 0.36 V, and PMOS
bleeds carry most of each stage's current, so that the loads drop only about
0.3 V and the input pairs stay saturated at 1.08 V.

The first stage sets the noise. Its pair is 48/0.5 um in six fingers, and its
tail, four fingers of the 4/1 um bias diode, carries four times IB (84 uA at
tt), which puts gm/Id near 22. The bleeds carry about 36 of the 42 uA of each
side into 50 kOhm loads. The second stage is as before, 20 uA into an 8/1 um
pair and 150 kOhm loads. A 38 fF capacitor across the second stage's outputs
narrows the band as far as the settling allows. After a small step at JOIN
the output is within 1 % of its final value in 46 ns at slow_cold and 28 ns
at tt, and LATCH rises 50 ns after JOIN.

.. list-table:: Preamplifier alone with the latch as its load, inputs at OUT's level, channel bias (.noise and .ac)
   :header-rows: 1

   * - Corner
     - Gain at 1 MHz
     - Bandwidth (-3 dB)
     - Input noise, 100 kHz to 1 GHz
     - After the auto-zero
     - VDDA current, CAL_ON high
   * - tt
     - 90
     - 22 MHz
     - 39 uV
     - 55 uV
     - 124 uA
   * - slow_cold
     - 157
     - 14 MHz
     - 29 uV
     - 41 uV
     - 70 uA
   * - fast_hot
     - 41
     - 39 MHz
     - 56 uV
     - 79 uV
     - 194 uA

The first design ran 20 uA in a 16/1 um pair and gave 79, 59 and 115 uV at
these corners (112, 84 and 162 uV after the auto-zero) from half the current.
The wider pair loads P and M with about 210 fF at tt (INP driven, INM held,
1 MHz) against 115 fF before, which is 10 % of one joined set of holds. At JOIN
that much of the previous trial's P - M stays on the inputs. In the comparator
bench at tt P - M moves by less than 0.1 uV while the latch decides, with
either design. With CAL_ON low the stage currents are off, as before.

.. list-table:: Comparator bench, ten mismatch samples, OUT at VDDA - 0.3 V (offset_signed in uV, samples 1 to 10)
   :header-rows: 1

   * - Corner
     - Samples 1 to 10
     - Worst
   * - tt
     - -10, -10, -30, -10, 30, 10, -30, 30, -30, -50
     - 50
   * - slow_cold
     - -10, 30, -10, -10, 10, -30, -70, 10, -30, -50
     - 70
   * - fast_hot
     - -70, -50, -130, -110, 110, -50, -70, -30, -150, -150
     - 150

The fast_hot row sits at the 150 uV limit (doc/failures.rst, "Comparator
offset at fast_hot"). With OUT at VDDA - 0.36 V, as the servo now holds it,
the comparator bench of bash .ci/run on a clean clone of commit 756436c gives
50, 30, 70, 10, 10, 10, 10, 30, 10 and 90 uV at tt (samples 1 to 10, the
sizes of the offsets); CI runs the row at tt only. At the crossings with slow
devices at 1.08 V it gives 250 and 270 uV without mismatch (make crossings,
listed in signoff/pending).

Decision noise
~~~~~~~~~~~~~~

ngspice transients are noiseless, so the noise at the decision is an estimate
from .noise, made by the receiver bench at the calibrated code. OUT's noise
spectrum is weighted with the holds of bits 1 and 0: four holds a trial, each a
first-order RC of about 6 ns ending 15 ns after its edge (early) or of about
12 ns ending 200 ns after it (late), shared by JOIN with weights of 1/4, over two trials 11 cycles apart.
Noise that is common to holds close in time cancels in that sum, as it does in
the circuit, so most of OUT's low-frequency noise drops out. To that come kT/C
of the eight 1 pF holds and the preamplifier's own noise, counted twice because
the auto-zero samples it as well. The receiver bench measures the latter at its
corner with .noise of the preamplifier alone (bench/preamp_noise.tcl, the table
above): the output noise from 100 kHz to 1 GHz over the gain at 1 MHz. The
auto-zero comes at most about 4.5 us before a decision, so noise below 100 kHz
cancels between the two samples. One code's tail is the change of P - M after
JOIN between one trial at the calibrated code and one at the next code. The row
asks that tail to reach the comparator's 150 uV offset limit plus 3 sigma.

.. list-table:: Decision estimate, receiver bench of bash .ci/run on a clean clone of commit 756436c (lna, eq and ceq_bank extracted)
   :header-rows: 1

   * - Case
     - One code's tail
     - Total sigma
     - Tail / (150 uV + 3 sigma)
   * - tt, 2.0 pF
     - 1196 uV
     - 125 uV
     - 2.27
   * - tt, 0.52 pF
     - 588 uV
     - 114 uV
     - 1.20
   * - slow_cold, 2.0 pF
     - 1592 uV
     - 113 uV
     - 3.26
   * - slow_cold, 0.52 pF
     - 815 uV
     - 98 uV
     - 1.83
   * - fast_hot, 2.0 pF
     - 1106 uV
     - 152 uV
     - 1.83
   * - fast_hot, 0.52 pF
     - 763 uV
     - 140 uV
     - 1.34

The row is met in every case, by 1.20 at worst (tt, 0.52 pF). The first
channel's worst case was slow_cold with the 0.52 pF diode, 0.48 with 297 uV
of tail against 155 uV of sigma; the present channel gives 1.83 there. The tail grew with the 1.3 times larger step, the step
reference in rppd (larger at -40 C, where the small diode's tail was least)
and the late holds at about 12 ns; sigma fell with the larger preamplifier,
whose own noise is 30 to 56 uV (42 to 80 uV after the auto-zero, which
counts it twice). At the crossings of the
ranges the ratio is 0.96 to 3.3 with the 0.52 pF diode (make crossings), the
least with slow devices and wcs passives at 1.08 V and 105 C, which is listed
in signoff/pending.

The channel model carries this noise at the latch. Every LATCH decision adds
to P - M a draw from a Gaussian of rms sigma (the model's sigma input, in
volts), taken by $dist_normal from an integer seed that is reloaded when
CAL_ON rises, so each calibration can be repeated from its seed. With sigma
at zero the model decides as before, which is how the logic bench runs it.
``make decision-yield`` calibrates the model 300 times (seeds 1 to 300) at
each corner and diode, with the parameters of the model bench at that corner
and diode and with sigma from decision_noise_uv of a recorded receiver run
(SIGMA_RUN and SIGMA in the Makefile). doc/decision_yield.rst gives for each
case the flattest code, the code without noise, the histogram of calibrated
codes and the shares one code and more than one code from the flattest code,
misses included. A calibration more than one code off is one that the
code_error row would fail, and the code without noise separates the model's
own miss from what the noise adds.

Benches
-------

The receiver benches are Tcl scripts (bench/) that write ngspice decks around
spice/rx_channel.spice, the bench photodiode (bench/photodiode.spice) and a
2 pF cap_cmim ADC load. In the calibration transient the sequencer runs in
Icarus through d_cosim (spice/cal_seq_ctl.spice), with bridges of 200 ps edges
and 300 Ohm of output resistance. The measurement procedures are in
tcl/measure.tcl, with their tests in tcl/tests.

Most benches need the flattest code. Flatness against code is V-shaped, so
they find it in two passes of .ac runs, every fourth code and then the codes
within three of the best (15 runs instead of 32, tcl/measure.tcl). The search
can only miss the flattest code by reporting a worse one, so rows on the best
flatness are judged on the safe side. Transients of the calibration take at
most 0.2 ns steps, which moves a held tail by about 2 % against 0.1 ns, and
``make reltol-check`` repeats the decisions at 0.05 ns and reltol 1e-5.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
   * - receiver
     - calibration from reset release, released a quarter period after a
       clock edge, then the code search: code, code error, transimpedance,
       bandwidth, flatness, power, and at the calibrated code the levels and
       flatness with 2 uA of light, .noise at OUT and of the preamplifier
       alone, and one trial at that code and the next for the decision
       estimate
   * - sweep
     - the code search, also under mismatch
   * - decide
     - the search, then one trial two codes below and two above the best
   * - noise
     - .noise at the best code, integrated from 1 to 80 MHz
   * - thd
     - 1 uA plus 1 uA peak at 10 MHz at the best code
   * - excursion
     - the search at -40 C and at 105 C, each code taken at the other end
   * - powerup
     - calibration after a 1 us VDDA ramp from zero, RST_N released 2 us later
   * - comparator
     - sampler, preamplifier and latch, the tail set by a successive
       approximation
   * - buffer_loop, step_loop, level_loop
     - the buffer's, the step source's and the level servo's loops opened
       for .ac (the step source's with Tian's probe on a cut copy of the
       cell, bench/step_loop.tcl)
   * - bias_startup
     - the bias from a supply ramp
   * - model
     - block runs that fit the channel model, the model's calibration and a
       10 MHz tone in Icarus, then the transistors at the model's code
   * - logic
     - the sequencer's reset test, and the self-checking bench around the
       channel model, in Icarus
   * - flow
     - the sequencer through the kit's stock OpenROAD flow, timed at the slow
       and fast Liberty corners with a 5 % derate

The comparator bench (bench/comparator.sp) is a plain deck. It runs the
sampler, the preamplifier and the latch on the channel's trial timing, with OUT
modelled as a source at VDDA - 0.36 V that steps by 20 mV and carries a tail x,
so that P - M after JOIN is x. The stimulus runs a successive approximation on
x and holds each decision itself. Trials 0 and 1 only bring the holds to their
working levels (doc/failures.rst, "First trials of the comparator bench").
Trial 2 puts 0 uV on P - M, and each later trial moves x by half the previous
move, starting with 160 uV, down when COMP was high and up when it was low.
After five decisions the offset is the middle of the last 20 uV interval, for
example +10 uV for the decisions 0, 1, 1, 1, 1. The run prints no figure when a
COMP reading is neither low nor high, when the tail that was applied differs
from the one that the readings call for, or when all five decisions agree,
because the offset then lies beyond 300 uV.

The seven trials take 4.5 us of simulated time against 9.4 us for the 16-trial
ramp of 40 uV steps that the bench ran before. With the first preamplifier and
OUT at VDDA - 0.3 V in both, the two found the same offset within 10 uV in each
of the ten mismatch samples at tt, and a sample took 56 s of CPU against 131 s.
Without mismatch the present bench takes 55 s at tt, against 173 s for the
ramp. tcl/tests/comparator.test runs the search with an ideal comparator in
place of the blocks.

Channel model
-------------

model/rx_model.sv is a real-number SystemVerilog model of the channel and its
calibration path, for the logic bench and for records too long for ngspice.
Icarus has no analog solver, so each block is a section in s that the model
steps every 0.1 ns with the bilinear transform:

.. list-table::
   :header-rows: 1

   * - Block
     - Section
     - Parameters
   * - photodiode
     - 1 / (1 + s / 2 pi f_d)
     - f_d of the bench diode, 240 or 480 MHz
   * - input pole
     - R_in / (1 + s R_in C_T), C_T = C_pd + C_in
     - R_IN, C_IN
   * - input stage
     - -A1 / (1 + s tau_1)
     - A1, TAU_1
   * - equalizer
     - -A2 (1 + s tau_z) / ((1 + s tau_z / G)(1 + s tau_2)),
       tau_z = R_eq C_eq(code), G = 1 + gm3 R_eq
     - A2, R_EQ, G_EQ, TAU_2
   * - C_eq bank
     - C_eq = C_src + C_par + C_min r^code
     - C_SRC, C_PAR, C_MIN, RATIO
   * - buffer
     - A3 / (1 + b1 s + b2 s^2)
     - A3, B3_1, B3_2

The step source adds I_STEP at IN while STEP and CAL_ON are high. The sampler
holds OUT through a 6 ns RC as the circuit does: an early hold follows OUT
from 5 ns after its control's edge and holds at 15 ns, and a late hold
follows OUT while its control is high. JOIN averages late-rise with
early-fall on P and early-rise with late-fall on M, and LATCH compares
P - M plus the comparator's offset and the decision noise (see "Decision
noise"). The model leaves out DC levels, the noise elsewhere and the level
servo, which is held during calibration. Its flattest code is
taken from its own response at 40 points a decade, as the benches take the
transistors'.

The model bench (bench/model.tcl) takes the parameters at each corner from
runs of the blocks themselves, with lna, eq and ceq_bank extracted. The
channel runs .ac at codes 8 and 24, and each block's section is fitted to the
ratio of its own output and input nodes (tcl/fit.tcl, a rational fit
reweighted by the last denominator). The input pole is fitted from 1 to
60 MHz with the diode's roll-off divided out. The equalizer is fitted only
inside the flatness band, 1 to 40 MHz, because the cascode and SRC add poles
above it that a wider fit folds into the zero. R_eq and C_src come from the
zero at the two codes and the bank's own capacitance at codes 0, 15 and 30,
run alone at SRC's level. G uses M3's gm from the operating point, because
the source pole lies far above the band. I_STEP is the step source's current
into IN's level with STEP high. The bench then calibrates the model with the
sequencer, drives a 1 uA tone at 10 MHz at the code it holds and compares
the tone's amplitude with the transistors' transimpedance at the same code
(model.zt_error_db). A typical parameter set, made by ``make model-params``,
is committed as model/rx_params_tt.sv for the logic bench and the records.

.. list-table:: Model bench at tt, 2.0 pF diode, lna, eq and ceq_bank extracted (``make model-params``)
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - Transimpedance at 10 MHz, code 26
     - 81.67 dBOhm
     - 81.60 dBOhm
   * - Calibrated code
     - 26
     - 26 or 27 in the sign-off runs
   * - Flattest code
     - 27
     - 27

Like the transistors, the model's calibration lands on its flattest code or
one below it.

Logic bench
-----------

The sequencer's self-checking bench (tests/rtl/cal_seq_model_tb.sv, run by
bench/logic.tcl) drives the model's code from the sequencer and lets the
model's comparator answer. Each case releases reset and follows the
calibration cycle by cycle at the falling edge. The controls must match the
schedule's table from the first cycle with CAL_ON high, each trial's code
must be the decisions so far plus its bit, CAL_DONE must rise in cycle 98,
no output may be unknown, and the final code must lie within one code of the
model's flattest code. The cases are both diodes at comparator offsets of
-150, 0 and +150 uV, and seven diodes from 0.4 to 2.2 pF without offset.

Layout
------

The input stage, the equalizer and the C_eq bank are drawn, each by one
Magic script in layout/ that places the kit's device generators and wires
them by hand. Each has a configuration of kind analog in signoff/ with DRC,
LVS and one row on the block alone. The receiver simulates them from Magic's
extraction (C only), with each device's fingers joined into one instance by
tcl/merge_fingers.tcl. That keeps every net and capacitor and cuts the
channel's device count from about 850 to about 600. With the fingers apart a
calibration transient at tt took about 18 CPU-minutes with 0.1 ns steps. The
other blocks are still schematics with estimated wire loads on the nets that
leave the drawn blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Matching
     - Row on the block alone
   * - lna
     - 16,405 um2
     - M1 in two halves either side of its replica M1R, R_s and R_sr from
       one array of equal units, the PMOS mirror in one row on one gate line
     - A1 at 10 MHz
   * - eq
     - 21,893 um2
     - the sink in four pairs of facing rows around a middle row of six
       reference cells, each with two fingers of MNB and two of MN2 and every
       other one mirrored, MPBL, MPC and MPB in one row, MPT beside MPBL
     - gain from N1 to N2 at 10 MHz and 200 kHz
   * - ceq_bank
     - 21,673 um2
     - cells in code order, C_min in the middle, a dummy at each end, each
       switch under its capacitor
     - C_eq at codes 0 and 31

Noise
-----

Per-device shares of the input-referred noise from 1 to 80 MHz, .noise at
fast_hot (105 C) with the 2.0 pF diode at code 29, lna, eq and ceq_bank
extracted (``noise v(out) vlight lin 400 1meg 80meg 1`` and ngspice's
per-device totals). The total is 26.0 nA against the 40 nA row and the
25 nA stretch row.

.. list-table::
   :header-rows: 1

   * - Device
     - Share
   * - R_in
     - 13.1 nA
   * - input stage bleed MPBL
     - 10.1 nA
   * - R_s (ten units)
     - 7.9 nA
   * - M1
     - 7.4 nA
   * - sink MSK
     - 6.5 nA
   * - equalizer bleed MPBL
     - 5.8 nA
   * - R_L1
     - 5.4 nA
   * - input stage cascode bias MPC
     - 4.7 nA
   * - buffer sources MS1 and MS2
     - 4.7 and 4.1 nA
   * - R_L2
     - 3.7 nA
   * - level trim MPT
     - 3.3 nA

R_in and M1 set a floor of 15.1 nA. The sink's share fell from 8.5 to 6.5 nA
with the V_GS/R bias, which takes less current at 105 C, and the buffer's bias
noise now cancels between its two fold nodes. The input stage's bleed is the
largest share left. It could be degenerated, but the 0.3 V that would take is
the headroom of D1 at slow_cold, so the stretch row stays open.
