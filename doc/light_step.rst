Light steps after calibration
=============================

The DC restore cell (xschem/dc_restore.sch) takes the average photocurrent out of
IN through its cascoded NMOS sink. In operation its integrator is slow, with a
crossover of a few kHz, and its internal node VG must move by about 0.48 V between
the dark and 50 uA. A step of average light therefore upsets N1 for milliseconds.
This record gives how long, at the code that calibration chose in the dark.

Run
---

``make -j 2 light-step`` ran at tt, once for each diode. It runs
bench/light_step.tcl through bench/light_step.toml, which adds the bench to
signoff/receiver.toml. Other cells were being changed in the working tree at the
time, so the target ran on a clean export of commit aa3f130 (``git archive``,
built with ``make netlist layout rtl``). Only the Makefile's light-powerup and
light-step blocks were added to that export. Its run folders were then copied to
build/light_step. lna, eq and ceq_bank were simulated from their extracted layouts
with fingers joined, and the other cells from their schematics.

Each run first calibrates in the dark from reset release, with the sequencer in
the loop. After CAL_DONE the sequencer only reloads its own code and holds every
control low. The light steps therefore run in a second deck with the calibrated
code on static thermometer inputs, RST_N high and the calibration controls low, so
the 20 MHz clock is not needed there. That deck works as follows:

* it starts from the operating point in the dark,
* it steps the light to 50 uA at 1 ms and back to dark at 21 ms, with 100 ns edges
  on the diode's signal input,
* it stops at 41 ms,
* its transient takes steps of at most 1 us (``tran 10n 41e-3 0 1e-6``), and the
  median step is also 1 us.

The 2.0 pF step deck was also rerun by hand with steps of at most 0.5 us, on the
same header and cells. Every settling time agreed with the recorded one to within
0.001 ms.

The DC levels come from operating points with the diode's DC photocurrent at 0 and
50 uA. The levels at the end of each 20 ms window agree with them to the printed
digits. A node has settled when it stays within 1 % of its level at the end of the
window. That band is about 10 mV on N1 and 8.4 mV on OUT.

Results
-------

Both diodes give the same DC levels and settling times to the digits below,
because at millisecond scale only the DC restore loop moves, and neither the diode
capacitance nor the code affects it.

.. list-table:: DC levels at tt, either diode
   :header-rows: 1

   * - Node
     - Dark
     - 50 uA
   * - N1 (V)
     - 1.0058
     - 0.9766
   * - OUT (V)
     - 0.8372
     - 0.8378
   * - VG (V)
     - 0.0001
     - 0.4798
   * - Sink current (uA)
     - 0.007
     - 49.54

.. list-table:: Settling to 1 % after each light step at tt
   :header-rows: 1

   * - Diode
     - Calibrated code
     - N1, light on (ms)
     - OUT, light on (ms)
     - N1, light off (ms)
     - OUT, light off (ms)
     - CPU time (min)
   * - 0.52 pF
     - 4
     - 2.83
     - 2.79
     - 2.83
     - 0.068
     - 7.2
   * - 2.0 pF
     - 26
     - 2.83
     - 2.79
     - 2.83
     - 0.068
     - 7.3

Each CPU time covers the whole run, calibration and light steps together (user
and system time of ``signoff sim`` on one core, in build/light_step/\*.time).

The settling is limited by slew. When the light comes on, the input stage
saturates at once. N1 drops to 0.238 V and OUT rises to 1.19 V. VG stays near
ground for about 0.5 ms, and then ramps almost linearly at up to 0.26 V/ms. The
sink starts to conduct as VG passes about 0.15 V. N1 leaves saturation after about
2.5 ms and is within 1 % after 2.83 ms. The 0.48 V ramp alone takes 1.8 ms of that
time.

When the light goes off, N1 goes to 1.198 V, and VG falls at up to 0.25 V/ms. N1
stays there for about 1.05 ms, until the sink carries less than about 5 uA. The
rest of the 2.83 ms is the tail of the sink current as VG continues down through
the sink's subthreshold region. OUT moves much less on this edge. It dips by 41 mV
to 0.796 V and is back within 1 % after 0.068 ms.

The code
--------

Calibration in the dark chose codes 4 and 26. During the steps the code is on
static sources, so this run shows the channel at a fixed code but does not test the
register. The register holds the code after CAL_DONE until the next RST_N,
regardless of COMP. The RTL testbench (``make test-rtl``) checks this for 20 cycles
after CAL_DONE.

Since these runs
----------------

After this record the DC restore pair went from five fingers against four to
eight against four, so the loop leaves about 1 to 2.2 uA of the light at IN
instead of 0.2 to 0.9 uA, and the C_eq bank's C_min rose by one ratio step.
Neither change touches the loop's reset currents or its slew, and the record
was not run again.
