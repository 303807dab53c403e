Design failures
===============

Each entry is a failure met while building the first cut, with its cause and
the fix. Figures come from schematic runs at tt unless the entry says otherwise.

Equalizer bandwidth lost to the N2 bleed
----------------------------------------

The first equalizer had its PMOS bleed source directly on N2, as the plan
draws it. The overall bandwidth came out at 33 MHz with an ideal buffer. The
bleed's gate-drain capacitance carried N2's swing onto its gate node, whose
only load was the 20 uA reference diode, so the bleed current followed N2 and
roughly halved the load impedance above a few MHz. A 2 pF gate decoupling
capacitor raised the bandwidth to 63 MHz and 9.6 pF to 99 MHz, still with
1.1 dB of droop at 40 MHz. The fix is an NMOS cascode M4 above M3, gate on
VDDA, with the bleed moved to the low-impedance node X between them. That also
keeps M3's drain capacitance out of the Miller path.

Sink output resistance far below 20 R_eq
----------------------------------------

A single long-channel sink (L = 8 um, 0.65 mA) sat only 0.3 V above its
saturation voltage and showed 12.7 kOhm, about 2 R_eq instead of the 20 R_eq
that finding F8 of the review asks for. The sink then sets the zero, and the
large-diode null moved past code 31. The sink is now cascoded (MSK under MSKC,
with a diode bias at VCS). From its operating point at tt the sink shows about
80 kOhm, (1 + (gm + gmb) r_o,cascode) r_o,sink + r_o,cascode. That is still
below 20 R_eq. The rule protected the bank's range, so it is replaced by
what it protects: the flattest code stays between 2 and 29 at every corner
with both diodes (row best_code_range).

R_eq against the bank range
---------------------------

The zero needs C_eq = R_in C_T / R_eq, with R_in near 16.6 kOhm once the
replica's own resistance is counted. With R_eq at l = 4.3 um (about 6.5 kOhm) and the weak sink
the large-diode null fell beyond code 31. Two corrections in the wrong
direction (R_eq lowered to l = 2.9 and 2.3 um) moved it further out, because a
smaller R_eq needs a larger C_eq. R_eq is now 5.3 kOhm (l = 3.5 um), which leaves both
diodes inside the bank. The two diodes need about 26 codes between their
nulls, so only about five codes of the 31 are spare.

Step source oscillated
----------------------

The step source's OTA drives MP0 with a 1 pF Miller capacitor. MP0 runs at
2 uA, so the right-half-plane zero gm0 / C_c sat near 6 MHz, below the 24 MHz
loop crossover, and the loop oscillated as soon as STEP switched (FB fell to
0.35 V and the step reached 16 uA). A 55 kOhm rhigh in series with C_c moves
the zero into the left half plane, and the OTA tail was cut from 10 uA to
5 uA. The step is now about 1.8 uA (VREF over the 330 kOhm that R_ref shows in the kit model) and clean.

Operating point of the whole channel
------------------------------------

ngspice could not find the channel's operating point with the calibration
blocks idle, because the held sample capacitors and the preamplifier's
storage capacitors have no DC path when every switch is open. It fell back to
a transient operating point, which took over a minute for each of the 32
codes. The benches now add `.options rshunt=1e12`, which gives every node
1 TOhm to ground. That leaks a held 1 pF sample with a 1 s time constant, far
longer than any trial.

Flatness of the large diode
---------------------------

The flatness at the best code missed the 0.8 dB row with the 2.0 pF diode
(0.94 dB with R_eq at l = 2.9 um, and 1.50 dB at code 31 with R_eq at
l = 2.3 um, whose null lay beyond the bank). The response drooped about 1 dB
between 10 and 40 MHz. Attempts, in order:

1. Cascode M4 with the bleed at X (above): bandwidth 33 to 103 MHz, droop
   1.2 to 1.1 dB.
2. R_f raised from about 47 to 117 kOhm, since its loading of N1 grows with A2:
   droop 1.14 to 1.08 dB.
3. M3 at L = 0.2 and 0.26 um and twice the width, for lower gds: droop 1.08
   to 1.07 dB.
4. Swapping one part at a time for an ideal one (R_in, the loads, R_eq, R_f,
   the V_B capacitor) showed that only V_B mattered. See the next entry.

With 10 pF on V_B and the wider bank the row is met at tt: 0.51 dB with the
large diode and 0.52 dB with the small one (receiver bench).

Input pole not a single pole
----------------------------

R_in returns to V_B, the gate of the replica diode, which has about 1.6 kOhm
of its own. With only 1 pF on V_B that impedance changes between 1 and
50 MHz, so the input pole is not quite a single pole and no C_eq cancels it.
With an ideal bank the best flatness for the large diode was 0.76 dB.
10 pF on V_B brought it to 0.44 dB. (Resistor values here and below are the
kit model's at 27 C.)

Bank too narrow for both diodes
-------------------------------

With the plan's bank (C_min 1.45 pF, r = 1.055, 1.45 to 7.7 pF) the sweep put
the large diode's best code at 29 and the small diode's at 0, at tt. The two
optima lie 29 codes apart, more than the 22 that the ratio of diode
capacitances alone predicts, because the small diode's best code is pulled
down to offset the droop above 10 MHz. Corners move each end by a few codes,
so the plan's range cannot keep the best code off 0 and 31. The bank now uses
C_min = 1.2 pF and r = 1.065 (1.2 to 8.5 pF, a ratio of 7.1), which puts the
two optima near codes 3 and 27. One code is now a 6.5 % step instead of 5.5 %.

Bias noise through the bleed mirrors
------------------------------------

The first noise run gave 53 nA at 105 C against 40 nA. Per-device
contributions from .noise put the 20 uA reference chains on top: the PMOS
reference diodes and NMOS mirrors in the input stage and the equalizer, and
the bias cell's output devices. The bleeds copy that current 35 and 27 times
into D1 and X, and the sink copies it 32 times into SRC. Each reference now
reaches its mirror gates through about 110 kOhm of rhigh with 5 pF to VDDA (2 pF to
VSSA at the sink gate), which filters it above about 0.3 MHz. The noise fell
to 28 nA at tt and 105 C. The price is a settling time constant on those
gates of about 0.7 us at tt and 1.1 us at slow_cold, from a full V_GS away
after power-up (the first note said 0.5 us, which was the RC alone). Switches
across the filter resistors, closed while RST_N is low, now take that
settling out of the calibration.

Photodiode shot noise made the operating point fail
---------------------------------------------------

The bench photodiode first produced its DC photocurrent through a forward
diode biased by a voltage source, so that .noise would see 2qI. With 1 uA
the THD bench's operating point failed, and the diode's bias depended on
temperature. The DC current now comes from a current source, and 2qI is the
thermal noise of a resistor of 2kT/(qI) whose noise current is copied across
the photodiode.

Distortion at the extreme corners
---------------------------------

THD met -36 dB at tt (-39.5 dB) and fast_hot (-41.9 dB) but not at
slow_cold (-32.4 dB). N1 stayed clean there (-44.6 dB), so the distortion
came after the input stage. N2 is set by the small difference of the sink and
bleed currents in R_L2, and both follow the bias current, which spreads from
-34 % to +51 % over the corners. At slow_cold N2 sat at 0.98 V on a 1.08 V
supply, above the buffer's input range. A wider sink with a higher cascode
bias was tried first (MSK 480 um, MCD 1.5 um): slow_cold stayed at -32.5 dB
and fast_hot fell to -34.4 dB, so it was taken back.

The fix is the level servo (xschem/level.sch). A weak-inversion OTA compares
N2 with 3/4 of VDDA and trims part of the equalizer's bleed (MPT), so N2 sits
at 0.92, 0.83 and 1.03 V at tt, slow_cold and fast_hot instead of 0.99, 0.97
and 0.94 V. THD at slow_cold came to -36.9 dB on the schematic, with -44.6 dB
at N1, -43.1 dB at SRC and -36.9 dB at N2. The rest comes from the sink,
which keeps only about 30 mV above its saturation voltage at slow_cold.

Level servo, first cuts
-----------------------

The first OTA had an NMOS pair at N2's own level. Its output could not fall
below the tail node plus a saturation voltage, about 0.77 V at tt, so the trim
device never turned on and the loop sat at its rail. The pair is now PMOS and
compares N2 through a 1:1 divider with 3/8 of VDDA.

With 1.5 kOhm of degeneration in the trim's source, MPT ran in triode at
fast_hot, because X sits only 0.48 V below VDDA there, and N2 stayed at
0.88 V against its 0.99 V target. The degeneration is now 500 Ohm.

With the servo in place the channel's operating point failed at slow_cold and
fell back to a transient one, which left the 20 pF integrator unsettled. The
1 TOhm that every bench hangs on each node was too weak against the servo's
60 nA nodes. 100 GOhm converges at every corner and crossing, and leaks a held
1 pF sample with a 0.1 s time constant.

Added code at fast_hot
----------------------

The first sequencer added one code to the search result, as the plan had it.
With the small diode at fast_hot the search found 6, the sequencer gave 7
and the flattest code was 5, one beyond the 1 LSB row. In the first circuit's
six corner runs the search alone landed on the flattest code or one from it,
while the added code helped only at tt with the large diode. The sequencer
now holds the search result as it is. In the recorded diode scan at tt
(``make diode-scan``, doc/diode_scan.rst) the code lands on the flattest code
in 14 of 20 points and one below it in the other 6, and every corner run of
the sign-off is within one code.

C_eq bank after extraction
--------------------------

The drawn bank gave 1.48 pF at code 0 at tt against 1.32 pF on the schematic.
About 4.7 fF of bottom plate per off cell, in series with that cell, and 34 fF
of C_min's own TopMetal1 fringe add up to two codes at the small-diode end.
Running the SRC strap across the plates instead of above them saved 36 fF.
The fixed capacitor is now drawn 150 fF short of C_min, which brings the
extracted code 0 back to 1.33 pF at tt.

Layout rule failures met while drawing
--------------------------------------

- Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD
  (7/0). The lna and eq scripts write a small GDS of those marks, each equal to
  the resistor's pSD box, and place it read-only, so Magic copies it into the
  block's GDS.
- The kit's NMOS generator at w = 0.5 um puts its top gate pad 0.12 um from
  the drain strips (M2.b). The bank's inverters keep their gate pads on Metal1.
- Short Metal2 pieces under the minimum area (M2.d): resistor end pads, the
  reset NMOS strips and the switch gate pads are drawn larger.
- Magic puts tap contacts on a fixed 0.34 um grid with no border, so a tap strip
  whose end falls on the grid has no Activ enclosure there (Cnt.c, Cnt.g2).
  The strips now end 0.1 um beyond a contact.
- M4 in the equalizer lay more than 20 um from a substrate tie (LU.b). A second
  row of p+ taps sits beside it.
- A port label on a generator's own gate bar is not top-cell metal, so LVS saw
  VTRIM unlabelled. The label sits on a piece of top-cell Metal1 over the bar.
- In the redrawn equalizer, a tap strip 143.4 um long had its end contacts only
  0.05 um inside the Activ (Cnt.c, Cnt.g2), while the 142.51 um strips beside it
  passed. Magic centres a strip's contacts on their 0.34 um pitch, so the margin
  at the ends depends on the strip's length. All six tap rows of the sink now
  have the 142.51 um length, which leaves 0.115 um.

Step source loop margin at fast_hot
-----------------------------------

The new step_loop bench opens the step source's loop with Tian's probe. It
gave 35 deg and 2.8 dB of gain margin at fast_hot. R_z (55 kOhm) was below
1/gm of MP0 there (53 kOhm where rhigh is lowest), so the Miller zero stayed
in the right half plane near the crossover. R_z is now 75 kOhm, and the OTA
tail and C_c are halved together, which keeps the slew and the crossover.
The margin is 90, 114 and 66 deg at tt, slow_cold and fast_hot.

The same bench showed a slow start: MPU holds GATE at VDDA while idle, so at
CAL_ON C_c pulls FB to about -0.3 V, and FB settles within 1 % only after
0.7 us at slow_cold, later than bit 4's first step. Bit 4 decides between
codes 0 to 15 and 16 to 31, and both diodes' nulls lie at least eight codes
from that boundary, so the slow start does not change a decision here. It is
not fixed.

Decision noise estimate
-----------------------

The first estimate treated the four holds of a trial as independent samples
of OUT's noise through a 6 ns RC, which gave 0.42 for the small diode at tt.
Most of OUT's noise lies below a few MHz and is common to holds that are
200 ns apart, so it cancels in P - M as it does in the circuit. The estimate
now weights the .noise spectrum with the four holds' times and the JOIN
weights of two trials (tcl/measure.tcl, held_noise), which gives 122 uV for
the channel at that point against 197 uV before. The row still misses with
the small diode, see signoff/pending.

Attempts on the decision margin with the 0.52 pF diode (tail over the 150 uV
offset limit plus 3 sigma, from the levels and trials of the receiver bench at
a fixed code on the schematic). The sign-off run gives the same cases 0.50 and
0.65 with the blocks extracted.

.. list-table::
   :header-rows: 1

   * - Attempt
     - slow_cold, code 2
     - tt, code 3
   * - As built: early hold about 15 ns after its edge
     - 300 uV tail, sigma 153 uV, 0.49
     - 433 uV tail, sigma 177 uV, 0.63
   * - 1: early hold about 9 ns after its edge (bypass RC 12 um and hold RC
       24 um of rhigh in place of 20 and 40 um), estimate with the holds at 9 ns
     - 601 uV, 153 uV, 0.99
     - 692 uV, 178 uV, 1.01

The small diode's input pole is about 11 ns, so an earlier early hold catches
much more of its tail, while sigma hardly moves. Attempt 1 is not in the design
yet: it changes every decision, so it needs the calibration runs at every
corner, the comparator bench and the recorded scans again before it can be
taken. The large diode's tail shrinks a little with it.

Attempt 2 left the sampler alone and raised the step. MP1 became 2.5 times
MP0 (w 5 um), MSON and MSOFF 1 um wide and the dump diode 1.25 um, which gave
4.2 uA at tt, 2.9 uA at slow_cold and 6.8 uA at fast_hot into IN (step_loop
bench, build/try2_step_loop). The step source's loop kept 84, 107 and 60 deg. The small diode's
tail grew with the step, as expected, and the row was met at every corner.
With the large diode at fast_hot, however, every decision of the calibration
went up and the code ended at 31 against a flattest code of 29, with 0.67 dB
of flatness there. OUT spanned 0.98 to 1.09 V during that calibration, and N2
has only 21 mV to the top of the buffer's input range at fast_hot, so the
larger step most likely drives the buffer out of its linear range. That was
not looked into further, and attempt 2 was not taken.

Attempt 3 takes a quarter more step (MP1 w 2.5 um, dump diode 0.625 um,
switches unchanged) together with attempt 1's early hold at about 9 ns. The
step is then 2.2 uA at tt, 1.5 uA at slow_cold and 3.5 uA at fast_hot, and the
loop keeps 89, 113 and 65 deg (build/try3_step_loop). The noise estimate in bench/receiver.tcl ends
the early holds at 9 ns to match.

The decision row was met at every corner with both diodes (1.17 at worst,
slow_cold with the small diode), but the calibration missed at fast_hot: the
small diode ended at code 8 against 6 and the large diode at 31 against 29.
Flatness at the calibrated code was 0.79 dB with the small diode there, and
0.84 dB under 2 uA of light, above the 0.8 dB row. The earlier hold also moved
the code by one at tt with the large diode (28 against 27) and at slow_cold
with the small diode (1 against 2), which is still inside the row. Because the
step here is only a quarter larger, we take the earlier hold to be the main
cause at fast_hot, but no run separates the two. Attempt 3 was not taken
either, so the design keeps the 1.8 uA step and the 15 ns hold. The decide
and comparator benches were not run on either attempt, because neither was
taken. The next attempt should give fast_hot's decisions a sign check (decide
bench) before a full set of calibrations.

.. list-table:: Receiver bench at every corner (lna, eq and ceq_bank extracted, the rest schematic), tail, total sigma and margin, calibrated and flattest code
   :header-rows: 1

   * - Case
     - Attempt 2 (build/try2_receiver)
     - Attempt 3 (build/try3_receiver)
   * - tt, 2.0 pF
     - 2612 uV, 208 uV, 3.37, code 27 of 27
     - 1386 uV, 212 uV, 1.77, code 28 of 27
   * - tt, 0.52 pF
     - 1087 uV, 180 uV, 1.58, code 3 of 3
     - 866 uV, 180 uV, 1.25, code 3 of 3
   * - slow_cold, 2.0 pF
     - 2121 uV, 180 uV, 3.07, code 25 of 25
     - 1275 uV, 180 uV, 1.85, code 25 of 25
   * - slow_cold, 0.52 pF
     - 777 uV, 155 uV, 1.26, code 2 of 2
     - 719 uV, 154 uV, 1.17, code 1 of 2
   * - fast_hot, 2.0 pF
     - 3248 uV, 224 uV, 3.95, code 31 of 29
     - 1303 uV, 224 uV, 1.58, code 31 of 29
   * - fast_hot, 0.52 pF
     - 1698 uV, 198 uV, 2.28, code 6 of 6
     - 1207 uV, 200 uV, 1.61, code 8 of 6

Sink under light at fast_hot
----------------------------

With 2 uA of average light, N1 and SRC fall, and at fast_hot the sink's
cascode MSKC ended 14 mV inside triode while MSK kept about 125 mV (sign-off
run of 8b4fdca, lna, eq and ceq_bank extracted). At slow_cold it was the other
way round, and MSK kept only 24 mV. VCS came from a 2/2 um diode (MCD) fed
with 20 uA by MPC. Under light on the schematic, SRC sits at 0.30 V at slow_cold and 0.54 V at
fast_hot, but VCS only moved from 0.545 to 0.662 V, and MSKC's V_GS falls
towards fast_hot, so SK rose by 215 mV against the 140 mV or so that would
have left both devices the same share at either end. The headroom that MSK
and MSKC share is about 70 mV at slow_cold and 120 mV at fast_hot, so there is
little room to move it.

We first screened candidates on the schematic with a development deck: the
channel at the code that sign-off had calibrated to (tt 26, slow_cold 25,
fast_hot 29 with the 2.0 pF diode), operating point with 2 uA of light, and
V_DS - V_DSAT of each device. The margins came out the same with the 0.52 pF
diode at its codes (3, 2 and 6) where we ran it.

.. list-table:: Schematic screening, least V_DS - V_DSAT with 2 uA of light, MSK / MSKC in mV
   :header-rows: 1

   * - Change
     - tt
     - slow_cold
     - fast_hot
   * - none (MCD 2/2 um)
     - 67 / 59
     - 25 / 45
     - 126 / -7
   * - MCD 3/2 um
     - 9 / 119
     - -17 / 89
     - 44 / 80
   * - MCD 2.5/2 um
     - 34 / 93
     - 1 / 70
     - 79 / 43
   * - MCD 4/4 um
     - 44 / 83
     - -4 / 75
     - 110 / 11
   * - MSKC 640/0.5 um
     - 96 / 39
     - 46 / 30
     - 166 / -31
   * - MSKC 320/0.3 um
     - 53 / 78
     - 3 / 71
     - 123 / 8
   * - MCD 2/1 um
     - 1 / 128
     - -10 / 81
     - 14 / 112
   * - MCD 1.5/1 um
     - 36 / 91
     - 16 / 54
     - 64 / 60
   * - MCD 1.35/1 um
     - 50 / 77
     - 27 / 43
     - 83 / 39
   * - MCD 1.3/1 um
     - 55 / 72
     - 30 / 39
     - 90 / 32
   * - MCD 1.2/1 um
     - 66 / 60
     - 38 / 31
     - 106 / 15
   * - MCD 1/1 um
     - 92 / 32
     - 58 / 10
     - 142 / -24

A wider diode at L = 2 um lowers VCS everywhere, which helps MSKC at fast_hot
but takes MSK into triode at slow_cold. A wider or shorter MSKC hardly widens
the shared window. A 1 um long diode is what made the difference: at 1.3/1 um it
sits within 7 mV of the old VCS at slow_cold, but rises 50 mV less towards
fast_hot, so VCS spreads by 67 mV over the corners instead of 117 mV. The
width then sets where the window is split.

Attempt 1 is MCD at 1.3/1 um, everything else as before. The layout keeps MCD
in its place at the end of the lower sink row, with its drain-to-gate strap
and source drop moved to the new strips. signoff/eq.toml passes (DRC, LVS, gain
0.354 to 0.392 at 10 MHz and 0.154 to 0.275 at 200 kHz, 14,700 um2 as before).
The receiver bench was run with lna, eq and ceq_bank extracted (``signoff sim
signoff/receiver.toml receiver`` at the three corners and both diodes), and
the noise and thd benches at their rows' conditions:

.. list-table:: Attempt 1, receiver bench with lna, eq and ceq_bank extracted
   :header-rows: 1

   * - Figure
     - tt, 2.0 pF
     - tt, 0.52 pF
     - slow_cold, 2.0 pF
     - slow_cold, 0.52 pF
     - fast_hot, 2.0 pF
     - fast_hot, 0.52 pF
   * - Sink margin with 2 uA of light, MSK / MSKC (mV)
     - 54 / 66
     - 54 / 66
     - 30 / 35
     - 30 / 35
     - 90 / 24
     - 90 / 24
   * - Sink margin in the dark (V)
     - 0.059
     - 0.059
     - 0.036
     - 0.036
     - 0.093
     - 0.093
   * - Calibrated code / flattest code
     - 26 / 27
     - 3 / 3
     - 25 / 25
     - 2 / 2
     - 29 / 29
     - 6 / 6
   * - Flatness at the calibrated code (dB)
     - 0.42
     - 0.42
     - 0.23
     - 0.35
     - 0.17
     - 0.43
   * - Flatness with 2 uA of light (dB)
     - 0.41
     - 0.33
     - 0.23
     - 0.34
     - 0.16
     - 0.42
   * - Transimpedance at 10 MHz (dBOhm)
     - 81.6
     - 81.6
     - 81.7
     - 81.5
     - 80.4
     - 80.3
   * - -3 dB bandwidth (MHz)
     - 142
     - 254
     - 141
     - 278
     - 145
     - 244
   * - N2 headroom to the buffer (V)
     - 0.057
     - 0.057
     - 0.086
     - 0.086
     - 0.020
     - 0.020
   * - Supply power, calibration idle (mW)
     - 3.51
     - 3.51
     - 1.67
     - 1.67
     - 6.55
     - 6.55
   * - Calibration time (us)
     - 5.04
     - 5.04
     - 5.04
     - 5.04
     - 5.04
     - 5.04
   * - One code's tail at the decision (uV)
     - 993
     - 435
     - 809
     - 308
     - 1375
     - 745
   * - Decision noise, estimate from .noise (uV)
     - 205
     - 180
     - 180
     - 155
     - 219
     - 198
   * - Tail / (150 uV + 3 sigma)
     - 1.30
     - 0.63
     - 1.17
     - 0.50
     - 1.70
     - 1.00

.. list-table:: Attempt 1, noise (105 C) and THD, 2.0 pF diode, extracted
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Input-referred noise, 1 to 80 MHz (nA)
     - 26.97
     - 26.47
     - 27.89
   * - THD (dB)
     - -40.3
     - -37.2
     - -45.6

The row is met at every corner with both diodes. The least margin is now
24 mV (MSKC at fast_hot) and 30 mV (MSK at slow_cold), against -14 mV before.
Every other figure of these runs meets its row, except the ones that were
already missed: the decision estimate with the small diode (0.50 at
slow_cold and 0.63 at tt) and the two stretch rows. The small diode's
decision estimate at fast_hot came down from 1.02 to 1.00, which still meets
its row but has no margin left. Power is a row at tt only (3.51 mW), and the
6.55 mW at fast_hot is as before. Attempt 1 is taken into the design, so no
further attempt was made. The sweep, decide, excursion and powerup benches
were not run again for this change.

Trials drift within a calibration
---------------------------------

The first version of the tail measurement ran two trials in one transient,
at the calibrated code and the next. With the same code in both trials (tt,
0.52 pF diode, schematic) the second read 128 uV higher than the first, about
a third of one code's tail with that diode, so the tail is now taken from two
runs that each start from the operating point. The same drift acts between
the bits of a real calibration. Its cause is not found yet. The step source's
slow start (above) and charge left on the sampler's capacitors are the first
candidates.

Bias generator and output buffer
--------------------------------

The figures below come from the schematics (``bias_startup`` and ``buffer_loop``
through ``signoff sim``, plus hand runs of the closed loop at the same corners).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Target
   * - Bias output current (IBLNA)
     - 19.7 uA
     - 13.0 uA
     - 29.7 uA
     - 20 uA within about 25 %
   * - Bias supply current
     - 0.108 mA
     - 0.071 mA
     - 0.163 mA
     - at most 0.15 mA
   * - Bias start-up time
     - 1.14 us
     - 1.27 us
     - 1.00 us
     - at most 2 us
   * - Buffer phase margin, 2 pF
     - 71.5 deg
     - 62.5 deg
     - 74.5 deg
     - 60 typical, 50 at every corner
   * - Buffer unity-gain frequency
     - 409 MHz
     - 243 MHz
     - 555 MHz
     - about 400 MHz
   * - Buffer supply current
     - 1.03 mA
     - 0.40 mA
     - 1.96 mA
     - about 1.3 mA, at most 1.5 mA

Bias output spread
~~~~~~~~~~~~~~~~~~

The outputs miss the 25 % window at both extreme corners. The core runs in weak
inversion, where the beta multiplier sets I = U_T ln(K) / R1. That current is
proportional to absolute temperature, and rppd adds its own 9 % between wcs and
bcs, so the ratio between fast_hot and slow_cold cannot fall much below 1.9 with
rppd alone. We measured 2.3. A CTAT share would flatten the current but would
break the constant-gm tracking that the LNA gain relies on, so we left it out.
The supply current follows the same spread and reaches 0.163 mA at fast_hot.

Note that the start-up bench cannot prove that MS3 is needed. With K = 8 the
zero-current state of the weak-inversion core is unstable in the models, so a
copy without MS3 also starts during the 1 us ramp. The guard was checked with a
dead output instead (no figure is printed below 5 uA).

Buffer at slow_cold
~~~~~~~~~~~~~~~~~~~

The PMOS bias chain of the class-AB control (MPR over MF1R) needs two PMOS
source-gate drops plus the saturation voltage of MCP. At 1.08 V and -40 C that
leaves VGB1 at 35 mV, MCP drops into triode and MF1 carries only 3.5 uA. The
NMOS loop alone then sets the output current at 0.18 mA instead of 0.69 mA.
The loop stays stable (62.5 deg), but the unity-gain frequency falls to
243 MHz and HD2 for 20 mV peak-to-peak at 10 MHz rises from 0.014 % at tt to
0.28 %.

Other limits
~~~~~~~~~~~~

- The supply current at fast_hot is 1.96 mA because IBBUF is 51 % high there
  and the translinear ratio of the output stage drifts from 30 to 48.
- Low-frequency loop gain is about 40 dB at tt, which leaves a 1 % gain error.
- With 1.05 V at the input and a 1.2 V supply, MP and M1 sit at the edge of
  saturation. At slow_cold the usable input range ends near 0.95 V.
- With 4 pF on OUT (calibration) the closed-loop step overshoots by 8 % at tt
  and 10 % at slow_cold, and the response peaks by 1.5 dB at slow_cold.

Folded buffer, first cut
------------------------

The mirror-loaded buffer above gave way to a folded input stage, so that its
input range reaches VDDA - 0.1 V (doc/design.rst, "Output buffer"). The first
folded cut lost much of its phase margin, 53.8 degrees at tt and 36.5 at
slow_bcs_cold_low_supply against 71.2 and 52.1 before, in hand runs of the
buffer_loop deck. With ideal current sources driving A and B in place of the
first stage, tt gave 78.7 degrees, so the loss was in the fold. Each fold
node carried about 160 fF, most of it from the 144/0.5 um sources, against
1.2 mS in its cascode, which is a pole near 1.2 GHz, and the 16/0.5 um summing
mirror added one near 1.6 GHz on half of the signal. The sources are now
72/0.25 um and the cascodes 48/0.13 um, which moves the fold poles to about
2.6 GHz, and the 12/0.25 um mirror has its pole near 3.6 GHz.

The same cut took PCAS from a single PMOS diode. That put 0.27 V across the
sources at tt and 0.32 V at fast_hot_low_supply, where the input pair fell
49 mV out of saturation at VDDA - 0.1 V. The diode now sits on MCT, a short
PMOS in triode whose drop follows the sources' saturation voltage, and the
pair keeps at least 59 mV there.

The next version reached 411 MHz and 72.7 degrees at tt with 160 uA in the
pair and a 1.6 kOhm zero resistor. The resistor lifts the loop gain only near
the crossover, and at 10 MHz the loop gain was about a fifth lower than
before. The follower drooped by 0.39 dB at 100 MHz, and the channel's
bandwidth at tt fell from 141 to about 129 MHz (sweep bench, 2.0 pF diode).
With 200 uA in the pair and 1.2 kOhm the receiver bench gives 134 MHz at tt.

Decision path
-------------

Comparator offset under mismatch
   In the first cut, sample 3 of the comparator bench at tt never flipped, even though the
   preamplifier put -20.8 mV on the latch inputs just before LATCH. We drove the latch of that
   sample from a 10 ohm source in place of the preamplifier and got -20.5 mV, so the offset was
   the latch's and not kickback onto OUTP and OUTM. The waveforms show the mechanism. The 4/0.13 um
   tail pulled FP and FM to ground within 0.5 ns. That left the input pair in strong inversion with
   little gain while it integrated, so the 2/0.26 um cross-coupled pairs made the decision. On its
   own, with twelve fixed seeds, the latch showed 7.9 mV rms. The preamplifier's gain of about 86
   turns that into about 90 uV at its input.

   The tail is now 0.5/1 um, so FP and FM take 1 to 2 ns to fall, and the input pair integrates
   at low current before the cross-coupled pairs take over. Those pairs are now 4/0.5 um. The
   latch alone came down to 2.1 mV rms, and sample 3 came down to -160 uV. In that sample the
   8/0.5 um input pair was the main term, with a 6.9 mV threshold difference (2.5 sigma), plus
   +24 uV from the sampler and +10 uV from the preamplifier. We then grew the input pair to 16/1 um
   and CC2P and CC2M from 0.5 to 1 pF. The larger capacitors keep the bigger gate from eating into
   the signal, and the gain at the latch inputs stays at about 88. The latch of sample 3 now has
   -5.3 mV of its own offset, and the row is met with 120 uV at worst.

   The latch decides 1 mV in 3.5 ns at tt and in 4.8 ns at slow_cold, well inside the 50 ns LATCH
   pulse. It still kicks OUTP and OUTM down by about 0.36 V in common mode when LATCH rises. In
   sample 3, the difference between them moves from -9.7 to -4.1 mV during the decision, so the
   in-circuit offset is a few mV worse than the latch's own. More capacitance at X2P and X2M would
   reduce this, at the cost of the stage 2 settling.

.. list-table:: Comparator bench at tt, mismatch samples 1 to 10 (offset_uv, sign of the flip point in parentheses)
   :header-rows: 1

   * - Attempt
     - Change
     - Samples 1 to 10
     - Worst
   * - First cut
     - None
     - 120, 0, none, 80, 0, 160, 80, 200, 80, 80
     - none (sample 3 does not flip)
   * - 1
     - Latch tail 0.5/1 um, cross-coupled NMOS and PMOS 4/0.5 um
     - 120 (-), 40 (+), 160 (-), 0, 40 (+), 0, 80 (-), 80 (-), 40 (+), 80 (-)
     - 160
   * - 2
     - As attempt 1, plus latch input pair 16/1 um and CC2P, CC2M 1 pF
     - 80 (-), 40 (+), 120 (-), 0, 40 (+), 40 (-), 40 (-), 80 (-), 40 (-), 80 (-)
     - 120

With attempt 2 and no mismatch, the bench prints 40 uV at slow_cold and 120 uV at fast_hot. Both
flip cleanly. At fast_hot the sampler adds about +100 uV to P - M for any tail, and the
preamplifier gain falls to about 40, so that corner has the least margin.

.. list-table:: Supply current at tt, attempt 2
   :header-rows: 1

   * - Block and state
     - Current
   * - Preamplifier, CAL_ON high (VDDA, besides IB)
     - 57 uA
   * - Preamplifier, CAL_ON low
     - 5 nA
   * - Latch, LATCH low
     - 2 nA
   * - Latch, LATCH high after the decision
     - 53 nA
   * - Latch, average while clocked at 10 MHz
     - 4.4 uA

Sampler parasitics at JOIN
   The early capacitors first carried the bypass switch and the late ones did not. The extra
   7 fF or so weights the joined average towards the early sample, which sits on the high side
   of the step on M and the low side on P, and gave -73 uV at P - M for any tail. Every late
   capacitor now carries a dummy bypass switch of the same size, held off, and the error is 6 uV.

Preamplifier gain just under 40 dB
   The two stages give 39.4 dB at tt with 20 uA per stage. The input pairs run at only 0.27 V of
   drain-source voltage, because the 0.95 V input common mode and the 1.08 V supply at slow_cold
   leave little room, and their output conductance limits each stage to about 9.6.

Operating point at slow_cold
   The floating sample, coupling and latch input nodes stop ngspice's operating point at slow_cold
   (gmin and source stepping both fail). The bench starts the transient with uic, and every
   run in the table above used it.

JOIN and ER on the same edge
   The comparator bench runs 11-cycle trials, in which the fall of JOIN and the rise of the next
   ER come on the same clock edge. The JOIN switches turn off one to two gate delays before the
   early bypass turns on, so the sampler does not interlock the two. The sequencer leaves two
   cycles between them.

Decision noise (estimate from .noise)
   The preamplifier's input-referred noise is 13.6 nV/rtHz white (15.7 nV/rtHz at 1 MHz), and
   85 uV rms integrated over its bandwidth (26 MHz at -3 dB). Each 1 pF sample capacitor holds
   64 uV rms of kT/C at 27 C, so P - M carries about 45 uV rms with both sets joined. Together
   these give about 96 uV rms, but that figure left out the channel's own noise at OUT, which
   is larger. The receiver bench now estimates the whole of it (see "Decision noise estimate"
   above and doc/design.rst).

First trials of the comparator bench
   The first cut of the successive approximation started the search in the
   first trial after the auto-zero. Under mismatch it printed +10 uV for six of
   ten samples at tt and for all ten at slow_cold, that is a low first decision
   at 0 uV and high ones from 20 uV up, and in sample 6 at tt it gave +10 uV
   where the ramp gave -40 uV. Eight trials at a fixed tail of 0 uV showed why.
   P - M after the first JOIN was -388 and -160 uV in slow_cold samples 1 and
   2, -16 and -12 uV after the second, and from the third on it stayed within
   15 uV of its final value. The early holds came out 0.5 to 1.5 mV lower in
   the first trial than in the later ones. They track OUT for only about 15 ns,
   so they keep part of the level that they start from, which from the second
   trial on is the level that JOIN left them at. Starting the holds at OUT's
   level with .ic changed nothing. The ramp hardly showed it, because its first
   trial lies 300 uV below any offset, but it lost fast_hot sample 3 of the
   present preamplifier to it (high at -300 uV, then low up to -180 uV). The
   bench now spends trials 0 and 1 on bringing the holds to their working
   levels and starts the search in trial 2.

Comparator offset at fast_hot
   With OUT at VDDA - 0.3 V and the present preamplifier, ten mismatch samples
   of the comparator bench reach 150 uV at fast_hot (samples 9 and 10), which
   meets the 150 uV limit with no margin, against 50 uV at tt and 70 uV at
   slow_cold. The first preamplifier does no better there. Its 16-trial ramp
   with OUT at 0.76 VDDA, as the bench stood before, gave -160 uV, 0, no figure
   and -120 uV for fast_hot samples 1 to 4, and the successive approximation
   gave -150, -10, -290 and -90 uV at 0.76 VDDA and -130, -10, below -300 and
   -130 uV at VDDA - 0.3 V. Most of it comes before the preamplifier. With no
   tail, P - M after JOIN is +55 uV at fast_hot without mismatch and +80 to
   +100 uV in samples 1 to 3, while at tt without mismatch it stays within 5 uV
   of the tail, so at fast_hot the sampler alone moves the flip point by -55 to
   -100 uV. Two other second stages were tried on the ten samples. Loads of 210
   kOhm raised the gain at fast_hot from 41 to 54 but gave 170 uV, and 75 fF
   from each output to VSSA in place of the 38 fF across them gave 190 uV,
   although both helped in some samples by up to 80 uV. Neither is taken. The
   margin has to come from the sampler at fast_hot.

Sequencer outputs wider than 32 bits
------------------------------------

The d_cosim wrapper first passed the sequencer's 48 outputs as one vector.
ngspice hung, because its Icarus interface packs each port into one 32-bit
word (24 bits worked, 40 did not). The wrapper now has one input vector and
two output vectors of 32 and 16 bits. Icarus keeps ports in declaration
order, so the reordering that Verilator would bring does not arise.

CI time with the drawn blocks
-----------------------------

Magic extracts each finger as a device of its own, which took the channel
from about 560 to about 850 devices, and a calibration transient at tt from
about 9 to about 18 CPU-minutes with 0.1 ns steps. The receiver now simulates
the extractions with each device's fingers joined (tcl/merge_fingers.tcl),
and the benches that only need the flattest code find it in two passes of 15
.ac runs instead of 32. With that and 0.2 ns steps the first full sign-off
run took 227 CPU-minutes, against about 180 that a two-core machine can spend
within CI's time. The calibration transients and the comparator bench now
take steps of up to 0.3 ns, and the next run took 183 CPU-minutes. The codes
of the six calibration runs were the same at 0.2 and 0.3 ns.

Three clean-clone runs of ``bash .ci/run`` on 8 cores took 161 CPU-minutes
and 28 minutes (commit 40898e3), 176 and 30 minutes (1a2ff80) and 195 and 33
minutes (5a00bd1), against a budget of about 180 CPU-minutes and 30 minutes.
The last two differ from the first in the level servo only, and nothing else
ran beside the last one, so the cause of the rise is not known. The largest
items are the six receiver runs (11 to 13 minutes of wall time each in the
last run), the ten mismatch samples of the comparator bench (about 5 minutes
each, a 16-trial ramp) and the powerup run (9 minutes). The comparator bench
has since become a successive approximation of seven trials, which takes
about 45 % of the ramp's CPU time under mismatch (doc/design.rst, "Benches").

Crossings
---------

The first ``make crossings`` found three cases that the sign-off corners do
not show. At 105 C and 1.08 V, with fast or slow devices, N2 and SRC are
squeezed from both sides, the buffer's input pair and the sink leave
saturation, THD falls to -32.7 dB, and the large diode calibrates to code 31
against a flattest code of 28 or 29 with 1.3 dB of flatness. Slow devices with
bcs passives at -40 C gave -35.7 dB of THD. Fast devices with wcs passives at
1.32 V and -40 C ran the level servo out of range with its trim off, so N2 sat
at 1.045 V against 0.99 V and the servo's loop had no crossover.

Level servo offset at 105 C
---------------------------

The servo's operating point (.op of the channel with lna, eq and ceq_bank
extracted, at the crossings and corners) showed N2 above its target wherever
it was hot: 34 mV at fast_hot_low_supply and 43 mV at fast_hot. The OTA's
2/2 um mirror load carries about 50 nA, and with fast devices at 105 C its
diode sat at 55 mV, below 4 kT/q, so the mirror copied 48 nA as 73 nA and the
pair needed 17 mV of input to balance it.

With fast devices, wcs passives, 1.32 V and -40 C the servo also ran out of
range upward: its output cannot rise above the pair's tail, about 0.87 V with
the reference at 3/8 of VDDA, and VTRIM had to reach about 0.9 V to turn the
trim down far enough.

The first fix took the mirror load to 0.5/8 um (N2 then within about 10 mV of
its target everywhere, .op) and the reference to VDDA/2, with 0.64 of N2 so
that N2 settled at 0.78 of VDDA, where the offset had held it at fast_hot.
``make crossings`` with it met every row at slow_bcs_cold_low_supply and
fast_wcs_cold_high_supply but the decision estimate, but ``bash .ci/run`` on a
clean clone of 1a2ff80 failed code_error at fast_hot: the 2.0 pF diode
calibrated to code 31 against 29 (0.63 dB), and the 0.52 pF diode to 7
against 6. The .op at fast_hot was within a few mV of the earlier one, so the
difference lies in the transient. The likely cause, not checked by a run of
its own, is the 10 uA that the servo's tail takes while RST_N is low: a
0.5/8 um load cannot carry it in saturation, so the servo leaves reset away
from its target and has not settled when CAL_ON freezes it.

The mirror is back at 2/2 um and N2 at 3/4 of VDDA (2/3 of N2 against
VDDA/2). With that, the receiver at fast_hot calibrates to 29 and 6 again
(``signoff sim signoff/receiver.toml receiver --corner fast_hot``), N2 sits
about 30 mV above its target at 105 C as before, and the raised reference
keeps the servo in range at 1.32 V and -40 C (N2 1.010 V against 0.99 V, 92
degrees of phase margin, level_loop bench). ``make crossings`` at commit
22b1dca meets every row at fast_wcs_cold_high_supply but the decision
estimate with the 0.52 pF diode (0.54), which is the decision_snr row listed
for the sign-off corners.

The hot crossings at 1.08 V
---------------------------

At 105 C and 1.08 V N2 has no level that suits both of its neighbours. The
equalizer's cascode M4 has its gate on VDDA, so X sits at VDDA - V_GS4 (0.70 V
with fast devices) and M4 needs N2 above about 0.86 V to stay saturated. The
buffer's NMOS input pair needs N2 below about 0.81 V, because its mirror
diode takes 0.47 V from VDDA. The sink below SRC has 59 mV of slack in the
dark, against about 60 mV by which SRC falls in the THD run. ``make
crossings`` at commit 22b1dca (the servo of the last section) gives at
fast_hot_low_supply and slow_hot_low_supply, 2.0 pF diode: code 29 and 30
against flattest codes of 28, flatness 0.59 and 0.89 dB, THD -34.0 and
-32.2 dB, N2 headroom -28 and -13 mV, sink margin with light -87 and -98 mV,
and flatness with light 1.09 and 1.23 dB. The 0.52 pF diode calibrates within
one code there, with 0.38 and 0.37 dB, but 0.80 and 1.06 dB with light.

Three attempts were run at fast_hot_low_supply with the 2.0 pF diode
(``signoff sim bench/crossings.toml receiver`` and ``thd``, lna, eq and
ceq_bank extracted). The commit before them (40898e3) gave code 29 against 28,
0.59 dB, -33.9 dB of THD, N2 headroom -35 mV and 1.09 dB with light.

1. The 0.5/8 um servo mirror with N2 at 3/4 of VDDA, and the buffer's mirror
   load widened from 20 to 80 um, which lowers its diode by about 0.1 V. The
   input pair came into range (+50 mV) but N2 fell 30 mV and M4 went 40 mV
   into triode: code 31, 1.39 dB, THD -34.2 dB. The wider mirror also took
   the buffer's phase margin to 46 degrees at slow_bcs_cold_low_supply.
2. As 1 with N2 at 0.80 of VDDA, to share the window: pair +0.5 mV, M4
   -0.6 mV (.op), code 31, 1.43 dB, THD -34.2 dB, and the transimpedance at
   fast_hot fell 0.8 dB (79.6 dBOhm at the flattest code, .ac), because the
   trim device then carries more of M3's current in triode and shunts X.
3. The servo of 1 with its reference at VDDA/2 and the buffer's mirror at
   40 um: pair +51 mV, M4 -42 mV, code 31, 1.39 dB, THD -34.2 dB, and 49.6
   degrees of buffer phase margin at slow_bcs_cold_low_supply.

None is taken. Putting the buffer's input pair in range moves the fault to M4
and the calibration gets worse, and THD stays near -34 dB in every case
because the sink runs out of headroom under the signal. The case needs a
different equalizer output stage (a cascode whose gate is not tied to VDDA,
or no cascode with a lower-impedance load), or a bias that does not rise with
temperature, which would mean redrawing eq and its layout. It stays listed in
signoff/pending.

THD with slow devices and bcs passives at -40 C
-----------------------------------------------

With slow devices, bcs passives, 1.08 V and -40 C (``make crossings`` at
commit 22b1dca) THD is -35.7 dB against -36 dB, while every other row there
but the decision estimate with the 0.52 pF diode (0.82) is met. N1 is clean
(-44.5 dB); the rest comes after it, where M3 runs a little into triode at
cold (.op: V_DS 18 mV short of V_DSAT) and the sink keeps about 40 mV. THD there
improves as N2 rises, but a higher N2 costs the buffer's input pair its margin
at fast_hot, where the servo's offset already puts N2 about 30 mV high. Three
attempts, each with the THD bench at slow_bcs_cold_low_supply (``signoff sim
bench/crossings.toml thd``):

1. N2 at 0.78 of VDDA with the 0.5/8 um servo mirror (the first fix of the
   last section but one): THD -36.03 dB, met, but code_error failed at
   fast_hot in CI (code 31 against 29).
2. N2 at 0.78 of VDDA with the 2/2 um mirror (0.64 of N2 against VDDA/2):
   THD -36.09 dB, met, but N2 at fast_hot rises to 1.061 V and the buffer's
   input pair there comes 4 mV out of saturation (.op at code 29), which fails
   the n2_headroom row at a sign-off corner.
3. N2 at 0.77 of VDDA: THD -35.96 dB, still short, with 8 mV of pair margin at
   fast_hot.

None is taken, and the case stays listed in signoff/pending. A servo whose
target follows the buffer's input range (a replica of the input pair and its
mirror diode) instead of a fixed fraction of VDDA would hold N2 higher at cold
and lower when hot; that is a new circuit in the level cell.

Model fit of the equalizer
--------------------------

The first fit of the equalizer's section ran from 1 to 300 MHz with one zero
and two poles. It folded the cascode's and SRC's poles into the zero, so the
model's zero sat about three codes low and its flattest code at tt was 30
against the transistors' 27, with the 10 MHz figure still within 0.2 dB. The
fit now stays inside the flatness band (1 to 40 MHz), and G = 1 + gm3 R_eq
comes from M3's gm at the operating point, because the source pole lies far
above the band. A first try that took G from the slope of the pole against
the code gave a negative G at fast_hot. The model's flattest code is now
within one code of the transistors' at all three corners on the schematic.

Model calibration with development parameters
---------------------------------------------

The logic bench was first run with parameters fitted on the schematic at tt,
before model/rx_params_tt.sv existed. Two of its 13 cases then ended two codes
below the model's flattest code: the 0.52 pF diode with a comparator offset of
-150 uV (code 5 against 7), and a 0.4 pF diode without offset (code 1 against
3). With the committed parameters, fitted with lna, eq and ceq_bank extracted,
every case ends exactly one code below its flattest code. The small diode's
decision is therefore close to the edge of the one-code window in the model
as on the transistors (decision_snr in signoff/pending).

Room at 1.08 V and 105 C
------------------------

The hot crossings of the last sections came from one stack. Between VDDA and
VSSA the equalizer had R_L2 (or the buffer's output PMOS), M4, M3 and the sink
with its cascode, each needing at least its V_DSAT, and at 105 C PSP's V_DSAT
does not fall below about 0.15 V however wide the device. At 1.08 V that left
about 90 mV for five margins, and two of the levels were referred to
different things: X to VDDA through M4's gate, and SRC to N1, which itself
falls as the bias rises with temperature. Exploration runs on the schematic
(.op at the seven corners and crossings with an ideal N2 servo) showed that
no choice of M4 or of N2's target fits: a narrower M4 gives it room at hot
but takes M3 into triode at cold, where it was already 18 mV short.

The equalizer now has no cascode. M3's drain, the fixed bleed and the level
trim meet at N2, and the servo holds N2 at VDDA - 0.6 VREF, 0.36 V below the
supply at every corner. The window there runs from SRC + V_DSAT3 to VDDA -
V_DSAT of the buffer's output PMOS, and M3 keeps 68 to 170 mV over the
corners, the crossings and the hot low-supply rows. The
equalizer and the buffer take their bias from a new V_GS/R loop in the bias
cell, whose current stays within -20 % and +17 % of tt over the corners and
crossings where the constant-gm core goes from -34 % to +51 %. The sink is
four times wider and twice longer (1280/4 um), with its cascode at L = 1 um,
so the two V_DSATs sum to about 0.34 V at 105 C and the output resistance
stays above 20 R_eq there. MCD is wider (2.4 um), which moves the cascode's
bias down so that the sink and its cascode share the margin at the bottom
of the signal.

With lna, eq and ceq_bank extracted, the THD bench at 1.08 V and 105 C gives
-45.1 dB with fast devices and -40.5 dB with slow ones (``signoff sim
signoff/receiver.toml thd``, rows thd_hot_low_supply and the level rows
beside it), against -34.0 and -32.2 dB before. The cost is bandwidth: N2 now
carries M3's drain and the PMOS bleeds beside R_L2, so the channel's -3 dB
bandwidth fell from about 140 to about 97 MHz with the 2.0 pF diode, against
the 80 MHz row, and the flatness at the calibrated code rose by about
0.05 dB.

Level servo at a fixed drop from VDDA
-------------------------------------

The first servo for the new target kept the PMOS pair and summed N2 and VREF
on a divider against VDDA/2. The wider trim needs its gate near 0.9 V at
fast_hot, which is above the PMOS pair's output range there, so N2 settled
34 mV high. An NMOS pair reaches that range. At a common mode of 2/3 of VDDA
its output side ran in triode at fast_hot, which left the OTA a gain of
about 5 and the loop a DC gain of 1.6 (level_loop bench). At 0.55 VDDA both
the tail source and the pair's output side are saturated at every corner,
and N2 sits within 9 mV of its target at the corners and crossings (.op).

The mirror load is 0.5/8 um, so that its diode stays above 4 kT/q at 30 nA
and 105 C, the cause of the old 30 mV offset. A load that long cannot carry
the 10 uA of the fast tail in reset, which was the suspected cause of an
earlier failure, so two 2/2 um devices join the mirror through switches
while RST_N is low. With the narrow pair, .op at slow_cold once found a
state with the trim fully on and N2 at 0.25 V; a wider pair (16/1 um) lowers
the tail in reset and the state has not been seen since.

The target was first VDDA - VREF/2, 0.3 V below the supply and about the
middle of N2's window. The comparator bench, whose sampler and preamplifier
sit at OUT's level, then missed its offset row at fast_hot under mismatch
(170 uV with P and M shorted before JOIN, see the next sections), and the
offset fell as the level came down (150 uV at VDDA - 0.36 V, none printed at
VDDA - 0.24 V). The target is now VDDA - 0.6 VREF. With N2 60 mV lower R_L2
carries 40 to 50 uA more, so the trim ran out of current at slow_cold and the
loop there had no gain (level_loop printed -10 dB at 1 Hz); the fixed bleed
MPBL is 116 um instead of 140 um, and the loop keeps 16 to 18 dB at DC and
98 degrees at every corner.

Early holds nearer their edge
-----------------------------

The early holds were first moved to 9 ns after their edge, as the earlier
attempt 1 did, and then to 12 ns, with the step 1.3 times larger. At 12 ns
the receiver bench calibrated the 2.0 pF diode at fast_hot to code 31 against
29 and the 0.52 pF diode to 10 against 7 (lna, eq and ceq_bank extracted).
The cause is in how an early hold works: it averages OUT from a few ns after
the edge, while OUT is still rising, and the part of the edge that it sees
reads as a tail of the same sign after either edge. That part depends on
how fast the channel settles, which differs between corners, so it shifts
the null by a different number of codes at each. With the cascode gone the
channel settles more slowly than when attempt 1 was run. At 15 ns the same
channel and step calibrate every corner within one code, so the early holds
stay at 15 ns.

Two other changes to the decision were tried and one was taken back. Late
holds averaging through about 25 ns instead of 6 ns took the channel's share
of the decision noise from about 90 to 74 uV at slow_cold with the 0.52 pF
diode, but the 2.0 pF diode there calibrated to code 24 against 26, because a
slower late hold samples earlier in the tail. They now average through about
12 ns (79 uV). Switches that cleared P and M to OUT while LF was high, so that
the preamplifier's input kept nothing of the last trial, left their charge on
P and M when they opened: the comparator bench gave up to 230 uV of offset at
slow_cold under mismatch, and the switches were taken out. The cause they
were meant for was real: with the larger preamplifier the 2.0 pF diode at
slow_cold calibrated to code 24 against 26, with late holds at 5 or 12 ns and
with an input pair of half the width alike, because the preamplifier starts
each trial from the last decision's full output and has only 4 ns to spare in
its 50 ns slot there. One switch between P and M, closed while LF is high,
clears the difference and leaves the common mode alone, and with it the same
case calibrates to 25 against 26. The step
reference R_ref is now rppd instead of rhigh. The step at IN then follows R_in
over temperature, about 15 % larger at -40 C, where the small diode's tail is
smallest, and 18 % smaller at 105 C, where the sink has least room. A 330 kOhm
rppd needs 645 um at 0.5 um, whose capacitance left the step source's loop
39 degrees at fast_hot, so R_ref is 165 kOhm with MP0 doubled (89 degrees).

Bench checks that checked nothing
---------------------------------

Two bench procedures never did what they said:

- The ngspice log check in bench/common.tcl and bench/step_loop.tcl matched
  ``Error`` followed by ``\b``, which in Tcl's regular expressions is a
  backspace, not a word boundary. No "Error:" line ever failed a run; a
  figure that depended on a failed line was only caught when its value was
  missing. The check now uses ``\y``.
- The excursion bench set its temperature with ``.options temp``, which the
  header's ``.temp`` from signoff overrides, so both of its searches ran at
  the corner's own temperature and the row temperature_excursion compared
  two identical sweeps. It now writes ``.temp``. At tt the flattest code of
  the 2.0 pF diode moves from 27 at -40 C to 28 at 105 C, and the worst
  cross flatness is 0.53 dB.

Step source loop with a rppd reference
--------------------------------------

R_ref of 165 kOhm with MP0 doubled to 4 um kept the step source's loop at 89
to 119 degrees at the sign-off corners, but ``make crossings`` found 47
degrees with fast devices, wcs passives, 1.32 V and -40 C, where the loop
crossed unity a second time near 53 MHz. A larger Miller capacitor (1 pF)
left that crossing where it was. MP0 back at 2 um, with MP1 at 1.3 um for the
same copy ratio of 0.65, gives 60 degrees there and 78 to 132 degrees at the
corners, with the same 2.4 uA of step at tt (step_loop bench).

Comparator offset at 1.08 V with slow devices
---------------------------------------------

With N2 and OUT at VDDA - 0.36 V the comparator bench prints 270 uV with slow
devices, bcs passives, 1.08 V and -40 C and 250 uV with slow devices at 1.08 V
and 105 C, without mismatch, against 30 uV at slow_cold (same devices and
supply with wcs passives). At VDDA - 0.3 V the same crossings give 70 and
110 uV, but fast_hot under mismatch then reaches 170 uV. The sampler's
transmission gates are weakest where OUT sits near two thirds of a low
supply, and the preamplifier's input stage follows OUT. Attempts, each with
the comparator bench at those crossings (``signoff sim bench/crossings.toml
comparator``):

1. The preamplifier's PMOS bleeds twice as wide with their reference (they
   ran 10 to 40 mV inside triode at 1.08 V): 270 and 250 uV, unchanged.
2. OUT at VDDA - 0.33 V: 130 and 170 uV.
3. OUT at VDDA - 0.3 V: 70 and 110 uV, and fast_hot under mismatch 170 uV,
   which misses the sign-off row instead.

The sign-off corners hold (150 uV at worst, fast_hot under mismatch), and at
both crossings the receiver calibrates within one code of the flattest code
(``make crossings``). The case stays listed in signoff/pending. Its mend is
in the sampler: switches that keep their resistance at two thirds of a
1.08 V supply, or holds large enough that their charge matters less.

Bandwidth with wcs passives at 1.08 V and 105 C
-----------------------------------------------

Two crossings were added to ``make crossings`` after the thd bench at fast
devices and wcs passives, taken to 1.08 V and 105 C by the hot low-supply
rows, printed 0.90 dB of flatness at the sweep's flattest code. With wcs
passives at 1.08 V and 105 C the receiver bench gives a -3 dB bandwidth of
72.3 MHz with fast devices and 77.2 MHz with slow devices against 80 MHz,
with the 2.0 pF diode (lna, eq and ceq_bank extracted), and 0.90 dB of
flatness at the calibrated code with fast devices. The sign-off corners give
95 MHz or more, and the same devices at the same supply and temperature with
bcs passives about 91 MHz, so the passives' corner at the hot end is the
case.

The cause is the equalizer's output device without its cascode. M3 (200/0.2
um) runs 77 mV above its saturation voltage there, with gds of 0.75 mS at
0.39 mA (.op): its output resistance is about R_L2 (1.35 kOhm). At low
frequency the degeneration R_eq multiplies it by about 30, but where C_eq
shorts R_eq the factor falls towards one and the load of N2 falls with it, so
the equalized response droops from about 10 MHz upwards. An .ac deck of the
thd bench's sweep at that crossing with a small-signal conductance of
-1/1.42 kOhm between N2 and SRC (a negative resistor through 1 uF, which
cancels gds and leaves every level alone) gives 104 MHz and 0.25 dB, which
shows the cause. None of these changes, each in the same deck with the codes
swept again, reaches 80 MHz:

1. M3 at 400/0.4 um: 73.8 MHz, 0.66 dB. SRC rises by 60 mV, so M3 loses as
   much V_DS as its length gains, and gds stays at 0.70 mS. M3 at 300/0.3,
   500/0.5 and 800/0.8 um gives 73.7, 71.3 and 55.1 MHz.
2. N2 75 mV higher (the servo's reference at 0.45 V in the deck): 73.2 MHz,
   0.81 dB, gds 0.68 mS.
3. R_L2 15 % lower: 75.8 MHz, 0.75 dB, with 1.2 dB less transimpedance.
4. The bank's PMOS switches three times wider, 71.7 MHz, and 30 % more sink
   current, 69.8 MHz: neither is the cause.

The case stays listed in signoff/pending. Its mend is an output resistance at
N2 well above R_L2 at 40 MHz within the 0.23 V between SRC and N2 at 1.08 V:
a cascode that fits that room, or a stage whose gain does not rest on M3's
r_o.

The same two crossings miss three more rows. With slow devices the decision
estimate with the 0.52 pF diode is 0.96 of its margin (the channel's tail
there is 520 uV), and with 2 uA of average light the sink's margin is -9.7 mV
and the flatness 0.87 dB; with fast devices the flatness with light is
0.84 dB. The rows with light belong to the DC-restore loop of R10.

DC restore: first integrator and sink
-------------------------------------

The first cut of the DC restore cell drove a PMOS from a single-stage NMOS
integrator and mirrored its current into the sink. Its output could not swing
low enough at slow devices and 105 C: the pair's tail rides on IN, so once the
output bottomed out IN rose with the light and locked the loop at 1.25 V (.op
at 50 uA, exploration decks in build/explore/dcr). A PMOS-input integrator
lost its tail at 1.08 V and -40 C for the same reason from the other rail.
The two-stage Miller integrator of the present cell keeps the pair's output
near its balance point and lets the second stage swing.

Its first Miller capacitor had no series resistor. With a 60 nA second stage
the right-half-plane zero sat near 10 kHz and the loop was unstable at -40 C
(-31 degrees at 50 uA). A 1 uA second stage and 27 kOhm in series fixed it.

A single 6/2 um sink loaded R_in with its own output resistance, about
110 kOhm at 50 uA, which took the flatness of the 0.52 pF diode at tt from
0.44 to 0.83 dB at 50 uA (light bench). Longer sinks helped little (12/3 um
with 4.4 kOhm gave 0.68 dB). A cascode with its gate fixed 0.22 V above V_B
left the cascode in triode in the dark, where IN then saw the sink's 20 fF
of drain through it (34 fF at IN in all). The cascode gate now follows the
sink's gate up through a PMOS follower, so the cascode is off in the dark and
both devices are saturated at 50 uA (0.47 dB at 50 uA).

DC restore: light left at IN and THD
------------------------------------

With the pair at five fingers against four the loop left 0.2 to 0.9 uA at
IN. THD at slow_cold fell from -38.0 to -35.2 dB (limit -36), with THD at N1
from -44.7 to -41.5 dB. The same deck without the cell but with 0.21 uA of DC
light gives -35.2 dB, so the cause is the input stage's operating point and
not the cell: the THD row's 1 uA of DC light used to lift IN by 16 mV, which
adds about 130 uA to M1 and nearly doubles the share of the cascode M2, and a
loop that removes that light takes the lift away. A 1 uA current into an rhigh
resistor in front of the V_B input set the offset at 9.6 to 16 mV, too little
at -40 C, and the current into V_B moved the dark flattest code with the
0.52 pF diode at slow_cold to 1. The pair is now at eight fingers against four,
an offset of nU_T ln 2 (16 mV at -40 C, 27 mV at 105 C), so the loop leaves
about 1 uA at IN at -40 C and up to 2.2 uA at fast_hot. THD at slow_cold is
-37.2 dB, and the transimpedance moves by at most 0.76 dB from the dark.

C_eq bank one step up
---------------------

The cell adds about 13 fF at IN. That moved the flattest code with the 2.0 pF
diode at fast_hot from 29 to 30 (0.26 against 0.23 dB) and with the 0.52 pF
diode at slow_cold from 2 to 3, past the two codes at the top that
best_code_range keeps spare. C_min went from 1.2 to 1.278 pF, one ratio step,
which brings the best codes back to 2 to 29 (light bench at the three
corners). The bank's own rows in signoff/ceq_bank.toml follow the new
C_min. The layout's Makefile rule did not depend on the sizes file, so the
first rebuild kept the old bank, which LVS caught.

Power-up in the dark with the DC restore
----------------------------------------

The powerup row (1 us VDDA ramp, RST_N released 2 us later, slow_cold,
0.52 pF diode) missed with the cell in: code 31 against 3. The ramp pushes
2 pF times 1.08 V/us, about 2.2 uA, through the diode's capacitance into IN,
which the fast loop takes for light, so it turns the sink on. When the ramp
ends the sink pulls IN about 480 mV below V_B, and the Miller integrator
turns it off only at its first stage's current over 48 pF, so at release IN
is still far off. Attempts, in a deck of bias, lna, step source and the cell
with the same ramp (build/explore/dcr/pw.py):

1. A 10 uA fast tail with the series resistor of the Miller capacitor
   shorted in reset: IN 301 mV below V_B at release at slow_cold.
2. A 40 uA fast tail with wider reset mirror devices: 486 mV. The NMOS pair
   needs a large V_GS at that current and the tail source leaves saturation.
3. An NMOS from V_B to the mirror's diode that conducts once IN falls a
   threshold below V_B: 269 mV.
4. A wide reset-only device beside the pair's V_B side: 212 mV at slow_cold,
   459 mV at tt.

None is taken. The mend is an integrator whose capacitor holds the sink off at
power-up (referred to VDDA at the second stage's input rather than across it),
with a second stage of low gain, and it is on signoff/pending.

Bias start-up from slow supply ramps
------------------------------------

At -40 C a slow VDDA ramp left the V_GS/R loop latched at 4.3 to 11.4 times
its current, with CC about 55 mV above ground and the start-up device MS6
still on. With the cell as it was, the bias_ramp bench over the corners of
``make bias-ramps`` latched at -40 C for every ramp from 2 us up with slow
devices and from 5 us up at every process corner (IBEQ 90.8 against 18.2 uA
at slow_cold and 1.08 V), and never at 27 or 105 C or with a 10 ns or 1 us
ramp, which is why bias_startup, whose only ramp is 1 us, passed at every
corner and crossing. A plain .op of the old cell at -40 C landed in the same
state with tt devices at 1.08 and 1.32 V and with slow_cold's at 1.32 V. In
the channel at slow_cold, 2 us after a 20 us ramp, CC sat at 55 mV and N2 at
0.16 V against 0.72 V.

MS6 pulls CC down, and CC is M2C's drain, so M2C passes no current into RC,
CA stays near ground, and MS5, whose gate was CA, never pulled SU2 down.
MS5's gate is now CB, which M4C lifts as soon as MS6 pulls CC down, the way
MS2 watches NG in the beta multiplier. The latched state then has CB at VDDA
and cannot hold, and the .op at those points lands on the working state. No
device changed size.

The bias_ramp rows and ``make bias-ramps`` show both currents at their 1 us
values and both start-up gates below 6 mV for every ramp from 10 ns to
100 us. The 1 us start-up of the V_GS/R current at tt went from 0.95 to
1.00 us. In the channel at slow_cold with the 2.0 pF diode after a 20 us
ramp, CC and N2 are then at their operating points, but IN still sits about
0.5 V below V_B 200 us after the ramp, at tt too, from the DC restore cell's
power-up (the powerup_calibration row on signoff/pending).
