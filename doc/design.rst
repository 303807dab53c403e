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
and crossings.

Each loop has its own start-up device, an NMOS whose gate a weak PMOS pulls up
with the supply and which pulls the loop's PMOS diode down. It lets go once the
node that its own pull lifts through the mirror is up: MS3 pulls PG down and MS2
watches NG, and MS6 pulls CC down and MS5 watches CB. CA, below M2C, cannot serve
as that node, because with CC held near ground M2C passes no current into RC,
and at -40 C no leakage pulls the start-up gate down instead. bias_startup
shows both currents within 5 % of their final values after a 1 us ramp. The
bias_ramp rows take ramps of 20 and 100 us at -40 C with 1.08 and 1.32 V and
hold both currents to their 1 us values and both start-up gates below 100 mV,
and ``make bias-ramps`` (doc/bias_ramps.rst) does the same for ramps from 10 ns
to 100 us at every process and passive corner of the sign-off corners and
crossings, at 1.08, 1.2 and 1.32 V and at -40, 27 and 105 C.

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

DC restore
----------

The channel is DC-coupled, so without help an average photocurrent I moves
IN by R_in I, about 15 mV a microamp, and every level after it. At 10 uA the
input stage stopped. The DC restore cell (xschem/dc_restore.sch) takes the
average light off IN with an NMOS sink, so the channel keeps its rows from
the dark to 50 uA.

A two-stage integrator compares IN with V_B, the input stage's replica node,
which the lna cell brings out as a port. Their difference is R_in times the
light that reaches R_in. The first stage is an NMOS pair in weak inversion on
a 3 nA tail with a PMOS mirror, and the second a PMOS common source with a
1 uA load, with a 48 pF Miller capacitor across it (27 kOhm in series puts
the zero in the left half plane). The V_B side of the pair has eight fingers
against four on the IN side, so the loop holds IN nU_T ln 2 above V_B, 16 mV
at -40 C and 27 mV at 105 C, and leaves about 1 to 2.2 uA of the light at IN.
That is deliberate. The input stage's THD row is taken on 1 uA of DC light,
which lifts IN by 16 mV and nearly doubles the current in the cascode M2, and
a loop that took all of it away cost 3 dB of THD at slow_cold
(doc/failures.rst, "DC restore: light left at IN and THD"). The residual moves
the transimpedance by at most 0.76 dB from the dark figure. In the dark the
second stage is pulled to ground and the sink is off apart from its leakage
(7 nA at tt, 0.35 uA at fast_hot), so the dark rows and the dark calibration
see only the cell's capacitance.

The sink is 24/2 um with 2.2 kOhm of degeneration under an 8/0.5 um cascode.
A single 6/2 um device loaded R_in through its own output resistance (about
110 kOhm at 50 uA), which moved the input pole and took the flatness of the
small diode from 0.44 to 0.83 dB at 50 uA. The cascode's gate VC is one
V_SG of a small PMOS follower above the sink's gate, so the cascode is off in
the dark, where IN sees only its drain, and both devices stay saturated at
50 uA. The cell adds about 13 fF at IN, which moved the bank one step (see
"C_eq bank").

The loop gain is the integrator's over R_in times the sink's
transconductance, which grows with the light. The loop crosses over at up to
3.4 kHz at 50 uA (slow_cold) with 80 degrees of phase margin or more, and
below the residual light it is off (restore_loop bench), a decade and more
below the 200 kHz edge of the flatness band. A 540 kOhm, 3.7 pF filter at the
sink's gate keeps the integrator's noise off IN. At 20 uA the channel's
input-referred noise rises from 25.5 to 37 nA at tt and 105 C, against
22.5 nA for the light's own shot noise, so the sink and the loop add about
15 nA (noise bench).

The cell takes RST_N and CAL_ON through its own inverters. While RST_N is low
the tail gets 2 uA more, wider mirror devices join the load, the second stage
gets 10 uA more pull-down and the gate filter is shorted, so the loop crosses
over near 0.5 MHz and brings the sink to its current within the reset time.
With 50 uA of light at slow_cold RST_N must stay low for 8 us after VDDA is in
range (doc/light_powerup.rst). In the dark the sink comes on during the supply
ramp and still holds IN far below V_B when RST_N is released 2 us after it, so
calibration fails at tt with either diode and at slow_cold with the 0.52 pF
diode. The powerup row misses and stays on signoff/pending, and no release
time that works in the dark is known (doc/failures.rst, "Power-up in the dark
with the DC restore"). While CAL_ON is high a transmission gate
between the second stage and the gate filter opens, and the 3.7 pF filter
capacitor holds the sink's gate, so the calibration step is not cancelled.
Calibration is specified in the dark and under constant light up to 2 uA,
whose shot noise the decision estimate includes (receiver bench). In
operation the second stage slews at its first stage's current over 48 pF, so
a step from the dark to 50 uA is taken off IN in about 3 ms
(doc/light_step.rst). Holding RST_N low restores it faster.

C_eq bank
---------

The bank is C_min = 1.28 pF plus 31 thermometer cells, cell k being
C_min r^k (r - 1) with r = 1.065, so code k gives C_min r^k, from 1.28 to
9.0 pF. C_min was 1.2 pF until the DC restore cell added about 13 fF at IN,
which moved the flattest code with the 2.0 pF diode at fast_hot from 29 to 30,
past the two codes that best_code_range keeps spare. A C_min one ratio step
larger moves every code down by one at the top of the bank and a little less
at the bottom. The fixed capacitor is drawn 150 fF short of C_min, because the drawn
bank adds about that much at code 0 (bottom plates of the off cells and the
SRC strap). Each cell's bottom plate goes to VDDA through a PMOS switch behind its
own inverter. A thermometer bank stays monotonic under any mismatch. The
schematic is written by ceq_bank.tcl.

At tt the best codes are 26 with the 2.0 pF diode and 3 with the 0.52 pF one (light bench).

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
     - .noise at the best code, integrated from 1 to 80 MHz, in the dark and
       with 20 uA of light
   * - thd
     - 1 uA peak at 10 MHz on 1 uA and on 20 uA of light at the best code,
       and at the hot low-supply points the levels and flatness with 2 uA
   * - light
     - the search, then .op and .ac at the best dark code with 0, 2, 20 and
       50 uA of average light
   * - light_cal
     - calibration under 2 uA of constant light, then the search in the dark
   * - restore_loop
     - the DC restore loop opened at its hold switches on a cut copy of the
       cell, in the dark, at 2 and 50 uA, and in reset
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
     - the bias from a 1 us supply ramp
   * - bias_ramp
     - the bias from a slow supply ramp beside a copy on a 1 us ramp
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
   * - DC restore
     - sink = max(i_avg - I_os, 0), i_avg = i_ph / (1 + s / 2 pi f_hp)
     - F_HP, I_OS
   * - input section
     - (R_H (1 + s tau_V) + R_V) / (1 + s tau_V + s C_T (R_H (1 + s tau_V) + R_V)),
       tau_V = R_V C_V, C_T = C_pd + C_in
     - R_H, R_V, C_V, C_IN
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
reweighted by the last denominator). The input section is fitted to v(IN) over
the photocurrent from 1 to 60 MHz, with the diode's roll-off divided out. The
equalizer is fitted only inside the flatness band, 1 to 40 MHz, because the
cascode and SRC add poles above it that a wider fit folds into the zero. R_eq
and C_src come from the zero at the two codes and the bank's own capacitance
at codes 0, 15 and 30, run alone at SRC's level. G uses M3's gm from the
operating point, because the source pole lies far above the band. I_STEP is
the step source's current into IN's level with STEP high. The bench then
calibrates the model with the sequencer, drives a 1 uA tone at 10 MHz at the
code it holds and compares the tone's amplitude with the transistors'
transimpedance at the same code (model.zt_error_db). A typical parameter set,
made by ``make model-params``, is committed as model/rx_params_tt.sv for the
logic bench and the records.

R_in does not end on a hard node. It ends on V_B, where M1R (diode-connected
at about 100 uA, with its source resistor) gives about 1.7 kOhm and CVB about
10 pF, so V_B's own corner lies near 9 MHz, inside the flatness band. Seen
from IN, the resistance falls from 16.7 kOhm at 1 MHz to 15.0 kOhm at 40 MHz.
A single pole R_in C_T cannot follow this. Fitted as one, C_in came out
0.179 pF with the 2.0 pF diode and 0.142 pF with the 0.52 pF diode, and the
model's flattest code for the small diode lay two codes above the
transistors'.

The model now takes IN as C_T across R_H in series with R_V parallel to C_V,
as one second-order section. fit::input_section fits
(n0 + n1 s) / (1 + d1 s + d2 s^2), where n0 = R_H + R_V, n1 = R_H tau_V,
d1 = tau_V + C_T n0 and d2 = C_T R_H tau_V, and solves these for
C_T = d2 / n1, tau_V = d1 - C_T n0, R_H = n1 / tau_V and R_V = n0 - R_H.
C_in then comes out the same within 3 fF from either diode at tt, and within
5 fF at slow_cold and fast_hot. R_V and C_V are less well determined, because
with the 2.0 pF diode the input pole near 4.5 MHz hides V_B's corner. They
move by about 10 % between the diodes and differ from V_B's own 1.68 kOhm and
10.2 pF, which an .ac run at tt gives with a current source on V_B alone.
Either set follows IN's impedance within 0.03 dB from 0.3 to 50 MHz.

.. list-table:: Model bench at tt, from the schematic with lna, eq and ceq_bank extracted (``signoff sim signoff/receiver.toml model --corner tt --at cpd=5.2e-13,2e-12``). Codes with the 2.0 pF set from ``make model-params``, the transistors' from ``signoff sim signoff/receiver.toml sweep --corner tt --samples 0 --at cpd=5.2e-13,2e-12``.
   :header-rows: 1

   * - Figure
     - 0.52 pF diode
     - 2.0 pF diode
   * - R_H
     - 14.89 kOhm
     - 14.80 kOhm
   * - R_V
     - 1.83 kOhm
     - 1.92 kOhm
   * - C_V
     - 9.09 pF
     - 8.33 pF
   * - C_in
     - 97 fF
     - 95 fF
   * - Model's flattest code, 2.0 pF set
     - 2
     - 26
   * - Model's calibrated code, 2.0 pF set
     - 3
     - 25
   * - Transistors' flattest code
     - 3
     - 26

With the 2.0 pF diode the model's tone at code 25 gives 81.25 dBOhm against
the transistors' 81.14 dBOhm. For the small diode the model finds codes 2
and 3 equally flat within 0.001 dB and takes the lower, where the transistors
prefer 3 by 0.08 dB. At these codes the model follows the transistors within
about 0.06 dB over the band, and the input section alone within 0.04 dB. Like
the transistors', the model's calibration lands within one code of its
flattest code.

The DC-restore loop is the only section that depends on the light. The sink
at IN takes the average photocurrent above the loop's offset current I_os,
so in steady light IN sees I_os plus the photocurrent through
s / (s + 2 pi f_hp). The model forms the average with a low-pass at f_hp and
holds it while CAL_ON is high, as the cell holds its gate filter. In the dark
the sink is off and the model gives exactly the results it gave without the
section. The same holds for the tone and the eye records, because their
average stays far below I_os over a few microseconds. The bench runs bias,
lna, dc_restore and the idle step source with the bench diode at 20 uA of DC
photocurrent. I_os is that light less the sink's current at the operating
point, and f_hp comes from a first-order high-pass fitted to the response
from light to IN between 10 Hz and 100 kHz (fit::high_pass). The corner rises
with the light, because the sink's gm follows its current, so the model's
single f_hp holds near 20 uA and is only an estimate at other light levels.

.. list-table:: DC-restore loop at 20 uA, 2.0 pF diode, dc_restore from its schematic and lna extracted (``signoff sim signoff/receiver.toml model --corner CORNER``)
   :header-rows: 1

   * - Corner
     - f_hp
     - I_os
   * - tt
     - 1.76 kHz
     - 0.44 uA
   * - slow_cold
     - 2.80 kHz
     - 0.21 uA
   * - fast_hot
     - 1.72 kHz
     - 0.89 uA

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
