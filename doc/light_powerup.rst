Power-up under light
====================

While RST_N is low, the DC restore cell runs fast (more tail current, gate filter
shorted), so that its sink carries the average photocurrent before calibration
starts. From the sequencer's power-up phase on, CAL_ON holds the sink's gate, and
any error in the sink current at release stays at IN for the whole calibration.
In the dark, the specification releases RST_N 2 us after VDDA is in range
(powerup_calibration). This record finds how long RST_N must stay low with 50 uA
of average light.

Run
---

``make -j 2 light-powerup`` ran the power-up bench (bench/powerup.tcl) at
slow_cold. Other cells were being changed in the working tree at the time, so the
target ran on a clean export of commit aa3f130 (``git archive``, built with ``make
netlist layout rtl``). Only the Makefile's light-powerup and light-step blocks were
added to that export. Its run folders were then copied to build/light_powerup.
lna, eq and ceq_bank were simulated from their extracted layouts with fingers
joined, and the other cells from their schematics.

The target sets two variables of the bench:

* PHOTOCURRENT=50e-6, a constant average photocurrent from time zero,
* RELEASE_DELAY, the time from the end of the 1 us VDDA ramp to the release of
  RST_N: 2, 4, 8 and 16 us, each with the 0.52 pF and the 2.0 pF diode.

Without them the bench runs the signed-off row unchanged, in the dark with a 2 us
delay. Each run is one ``signoff sim`` on one core. The flattest code comes from the
.ac search in the dark, as in the signed-off row.

With the light set, the bench also prints the sink's current and IN - V_B at
release. The calibration deck saves no node of the DC restore cell, so these come
from a second deck that runs the same ramp up to the release without the
sequencer. That deck drives the sequencer's reset outputs (code 16, controls low)
from static sources. Over the last 0.5 us before the release, its OUT agrees with
the calibration deck's OUT to within 2.5 mV in the 2 us runs and 0.2 mV in the
others. Its waveforms are in release.txt in each run folder.

Results
-------

.. list-table:: Calibration after a 1 us VDDA ramp with 50 uA of average light, slow_cold
   :header-rows: 1

   * - Release delay (us)
     - Diode
     - Code
     - Flattest code
     - Error (LSB)
     - Sink at release (uA)
     - IN - V_B at release (mV)
     - CPU time (min)
   * - 2
     - 0.52 pF
     - 31
     - 3
     - 28
     - 52.87
     - -60.5
     - 5.3
   * - 2
     - 2.0 pF
     - 31
     - 26
     - 5
     - 52.95
     - -58.4
     - 5.4
   * - 4
     - 0.52 pF
     - 31
     - 3
     - 28
     - 54.54
     - -98.3
     - 6.0
   * - 4
     - 2.0 pF
     - 31
     - 26
     - 5
     - 54.67
     - -102.1
     - 5.8
   * - 8
     - 0.52 pF
     - 2
     - 3
     - 1
     - 49.42
     - 12.5
     - 7.3
   * - 8
     - 2.0 pF
     - 25
     - 26
     - 1
     - 49.39
     - 13.0
     - 7.3
   * - 16
     - 0.52 pF
     - 3
     - 3
     - 0
     - 49.66
     - 7.4
     - 10.6
   * - 16
     - 2.0 pF
     - 25
     - 26
     - 1
     - 49.66
     - 7.4
     - 10.8

CPU time is the user and system time of each run (build/light_powerup/\*.time),
59 minutes for the eight runs. The four runs that missed the powerup_calibration
limit of 1 LSB exited with status 1.

In the 16 us runs the fast loop settles as follows. At the end of the ramp, IN is
1 V above V_B and the sink carries almost nothing. For the next microsecond N1 sits
near 0.2 V while the sink current rises. The loop then overshoots. IN falls to
108 mV below V_B about 3.1 us after the ramp, when the sink carries 55 uA, and N1
sits at its upper limit of 1.078 V from about 1.8 to 6 us. From 8 us after the
ramp on, IN - V_B stays between 7.3 and 14 mV, against a final 7.4 mV, and the sink
stays within 0.35 uA of its final 49.66 uA. IN - V_B is within 2 mV of its final
value after about 11 us. The level servo is faster: N2 and OUT are within 1 % of
their final levels about 6 us after the ramp.

Releases at 2 and 4 us fall inside that overshoot. The held sink then takes 3 to
5 uA more than the light gives, IN sits 60 to 100 mV below V_B, and N1 stays at its
upper limit. OUT shows no response to the calibration steps, every trial decides
the same way, and the code ends at 31 with either diode.

Rule
----

With 50 uA of average light, RST_N must stay low for at least 8 us after VDDA is
in range. This is the least delay of those run at which both diodes calibrate to
within 1 LSB. Between 8 and 16 us only the two ends were run. The waveforms show
no further swing of IN after 8 us.

In the dark
-----------

The same export also ran the signed-off row itself, in the dark with the 2 us
delay (``signoff sim signoff/receiver.toml powerup --corner slow_cold``, in
build/powerup_dark, 5.4 CPU-minutes). It missed the row: code 31 against a
flattest code of 3. A rerun of the bench's release deck by hand on the same header
and cells, in the dark, shows the cause. The fast loop turns the sink on as VDDA
comes up, and 2 us after the ramp the sink carries 22.7 uA with no light, with IN
490 mV below V_B.

Since these runs
----------------

After this record the DC restore pair went from five fingers against four to
eight against four, so the loop leaves about 1 to 2.2 uA of the light at IN
instead of 0.2 to 0.9 uA, and the C_eq bank's C_min rose by one ratio step.
Neither change touches the loop's reset currents or its slew, and the record
was not run again.
