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

The equalizer M3 (200/0.2 um, 0.7 mA) has R_eq (5.3 kOhm, rhigh) and the bank
in its source, with a cascoded sink carrying most of its current. M4 cascodes
M3 with its gate on VDDA, and the equalizer's bleed feeds the node between
them. R_L2 (1.35 kOhm) is the load, and R_f (about 120 kOhm) ties N2 back to N1 for
the DC levels. The zero 1/(R_eq C_eq) cancels the input pole when
C_eq = R_in C_T / R_eq. The class-AB buffer follows at unity gain.

The bias mirrors of the input stage and the equalizer reach their gates
through about 110 kOhm with 5 pF (2 pF for the sink). Without this filter the bias
noise, copied up to 35 times by the bleeds and the sink, dominated the input
noise.

C_eq bank
---------

The bank is C_min = 1.2 pF plus 31 thermometer cells, cell k being
C_min r^k (r - 1) with r = 1.065, so code k gives C_min r^k, from 1.2 to
8.5 pF. Each cell's bottom plate goes to VDDA through a PMOS switch behind its
own inverter. A thermometer bank stays monotonic under any mismatch. The
schematic is written by ceq_bank.tcl.

At tt the best codes are 27 with the 2.0 pF diode and 2 with the 0.52 pF one.

Calibration
-----------

With the input dark, the step source (VREF across a 330 kOhm rhigh, copied by
a PMOS mirror) switches 1.8 uA into IN. When the zero sits above the input pole,
OUT keeps rising after the step, so the tail says which way the code must
move. The sampler holds OUT on four 1 pF capacitors: early and late after the
step rises, and after it falls. The early holds time themselves from the
control's edge. The averaging resistor is bypassed for the first 5 ns, then
OUT is averaged for about 10 ns and held. JOIN shares charge between
late-rise and early-fall on one side and early-rise and late-fall on the
other, which doubles the linear tail and cancels even-order tails. The
auto-zeroed preamplifier and the StrongARM latch then decide.

The sequencer (rtl/cal_seq.sv) runs a 5-bit successive approximation, with
one trial for bits 4 to 2 and two trials, on separate capacitor sets, for bits 1
and 0.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Action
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
     - result plus one (at most 31), CAL_ON low, then CAL_DONE high

That is 99 cycles, 4.95 us at 20 MHz. With CAL_EN low the code follows
CODE_IN.

Benches
-------

The receiver benches are Tcl scripts (bench/) that write ngspice decks around
spice/rx_channel.spice, the bench photodiode (bench/photodiode.spice) and a
2 pF cap_cmim ADC load. In the calibration transient the sequencer runs in
Icarus through d_cosim (spice/cal_seq_ctl.spice), with bridges of 200 ps edges
and 300 Ohm of output resistance. The measurement procedures are in
tcl/measure.tcl, with their tests in tcl/tests.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
   * - receiver
     - calibration from reset release, then 32 .ac runs: code, code error,
       transimpedance, bandwidth, flatness, power
   * - sweep
     - 32 .ac runs: best code and its flatness, also under mismatch
   * - decide
     - the sweep, then one trial two codes below and two above the best
   * - noise
     - .noise at the best code, integrated from 1 to 80 MHz
   * - thd
     - 1 uA plus 1 uA peak at 10 MHz at the best code
   * - comparator
     - sampler, preamplifier and latch over a slow ramp of the tail
   * - buffer_loop, bias_startup
     - the buffer's loop opened for .ac, and the bias from a supply ramp
   * - logic
     - the sequencer's reset test in Icarus
