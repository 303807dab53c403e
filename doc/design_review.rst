Design review
=============

The plan was reviewed before design work began (findings F1 to F10), and a
second reading of the plan added six cases (C1 to C6). The first circuit was
then reviewed as built (R1 to R9), and the second circuit and the changes
planned after it were reviewed too (R10 to R19). B1 was found later in the
built bias cell, and D1 in the channel's power-up. Each row below gives the failing case in
short, its severity, what the design does about it and the run that shows
where it stands. "Open" rows are on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - F1
     - The equalizer lifts M1's second harmonic by about 1.8 at 10 MHz, so
       THD at OUT misses -36 dB cold.
     - blocks thd
     - M1 has an rppd source resistor with gm1 R_s near 0.8.
     - thd.thd_db at every corner, and thd.thd_n1_db for the distortion
       at N1 from the same transient.
   * - F2
     - The step and the THD signal pull M3's source down and the sink
       leaves saturation during the late sample.
     - blocks code_error cold
     - M3 runs at gm/Id near 16 and the sink is cascoded. Both swings are
       printed as the lowest SRC and sink drain voltages.
     - receiver.src_min_v and sink_drain_min_v, thd.src_min_v, and the
       sink's least V_DS - V_DSAT at rest and with 2 uA of light
       (receiver.sink_margin_v, sink_margin_light_v, row sink_light). The
       first notes put the sink 30 mV above saturation at rest at
       slow_cold, but that was the minimum during the steps, and about
       130 mV was left at rest.
   * - F3
     - An off bank cell's floating plate is pushed past a rail and its NMOS
       switch leaks into C_eq.
     - hazard
     - The cells switch to VDDA through PMOS devices, so an off plate pushed
       above VDDA meets an off PMOS and its well diode, not a channel.
     - receiver.off_plate_min_v and off_plate_max_v during the calibration,
       thd.off_plate_min_v and off_plate_max_v during the THD signal (the
       top cell, off at every flattest code). In bash .ci/run on a clean
       clone of commit 756436c the plate stays within 23 mV above VDDA at
       fast_hot (1.342 V at most), far below a forward-biased well diode,
       and at slow_cold it floats between -0.10 and 0.41 V during the
       calibration. Closed.
   * - F4
     - M1's square law adds its own tail, read as a zero that is too high.
     - risks code_error
     - Four samples per trial. The comparison of late-rise plus early-fall
       with early-rise plus late-fall cancels the even-order tail.
     - decide.held_below_uv and held_above_uv, the joined difference before
       LATCH two codes either side of the best.
   * - F5
     - The search returns the floor of the null, one code below the
       flattest code.
     - risks code_error
     - The sequencer adds one to its result, saturating at 31.
     - receiver.code_error_lsb at every corner. In the first circuit the
       search itself landed on the flattest code or one from it in all six
       corner runs (fast_hot found one above, not one below), while the
       added code made fast_hot miss by one with the small diode. The
       sequencer now holds the search result (R7). ``make diode-scan``
       records the scan at tt.
   * - F6
     - The tail of one code is comparable to the sampled noise, which
       transients cannot show.
     - risks code_error on silicon
     - Averaged samples, both edges, two trials on bits 1 and 0, each
       trial on its own capacitor set.
     - receiver.decision_margin (row decision_snr), an estimate from
       .noise. It misses with the small diode (R2). Open.
   * - F7
     - Zt at fast_hot falls to 79 dBOhm on the schematic and below it after
       extraction.
     - risks zt_midband
     - Typical Zt near 82 dBOhm, gm3 R_eq about 40.
     - receiver.zt_10meg_dbohm at every corner.
   * - F8
     - A weak sink moves the null past code 31.
     - risks flatness
     - The sink is cascoded, and the bank was widened to 1.2 to 8.5 pF with
       r = 1.065 (see doc/failures.rst). The sink is about 15 R_eq at tt,
       short of 20 R_eq.
     - The rule is replaced by what it protects: receiver.best_code stays
       between 2 and 29 at every corner with both diodes (row
       best_code_range).
   * - F9
     - One code's tail is below ngspice's default tolerance.
     - risks calibration rows
     - reltol is 1e-4 for every simulation (signoff/receiver.toml).
     - ``make reltol-check`` runs decide at 1e-5. Recorded at tt: the same
       four decisions, with the joined differences two codes below and
       above the best at +1029 and -571 uV (small diode, 997 and -592 uV at
       1e-4) and +1570 and -2516 uV (large diode, 1575 and -2524 uV).
       Closed at tt.
   * - F10
     - One bench with every figure costs far more CPU than CI allows.
     - risks CI time
     - sweep is .ac only. decide, noise and thd are benches of their own,
       and receiver keeps the calibration transient.
     - CI time in the README.
   * - C1
     - Binding rows are never measured with the extracted blocks.
     - risks every binding row
     - lna, eq and ceq_bank are drawn, and every receiver bench simulates
       their extracted netlists at every corner.
     - signoff/lna.toml, eq.toml and ceq_bank.toml (DRC, LVS, one row
       each), and the layout keys in signoff/receiver.toml.
   * - C2
     - The second trial overwrote the first, so nothing was averaged, and
       no row judges the decision noise.
     - risks code_error on silicon
     - The sampler has two capacitor sets. A trial writes one set, and JOIN
       joins both before LATCH, so the decision sees the mean of two trials.
     - The sequencer testbench checks SELA and SELB per trial. The
       decision_snr row misses with the small diode (R2). Open.
   * - C3
     - The microcontroller may release RST_N before the bias has started.
     - risks code_error
     - Under 50 uA of light the port table asks for RST_N low for 8 us
       after VDDA is in range. In the dark no release time is known (D1).
     - powerup bench at slow_cold (R1). Open.
   * - C4
     - The early sample's averaging window includes the step edge.
     - risks code_error
     - The sampler bypasses its averaging resistor for the first 5 ns after
       the edge, averages for about 10 ns and holds at about 15 ns.
     - The comparator bench and the receiver's calibration runs.
   * - C5
     - The next trial code cannot be set during the previous recovery.
     - risks code_error
     - Each trial starts with a cycle that sets the code and a cycle that
       lets the channel settle. Calibration takes 101 cycles with the reset
       synchronizer, at most 5.05 us.
     - The sequencer testbench, receiver.cal_time_us.
   * - C6
     - 2 uA of average photocurrent moves N1 by about 200 mV at slow_cold.
     - risks gain and flatness
     - The level servo holds N2 under light.
     - Rows sink_light and flatness_light at every corner (R3).

   * - R1
     - The bias filters settle for 0.7 to 1.1 us after a supply ramp, so
       the last bits are decided on drifting mirror currents.
     - blocks code_error after a real power-up
     - A switch across each filter resistor in lna and eq, closed while
       RST_N is low, and a fast mode of the level servo in reset. The powerup
       bench releases RST_N 2 us after the ramp.
     - powerup.code_error_lsb at slow_cold with the 0.52 pF diode (row
       powerup_calibration).
   * - R2
     - OUT's own noise through the samples makes a decision one code from
       the null unreliable with the small diode.
     - risks code_error on silicon
     - The receiver bench estimates the noise of P - M from .noise with the
       holds' times, RCs and JOIN weights, plus kT/C and the preamplifier,
       and takes one code's tail from two trials.
     - receiver.decision_margin, row decision_snr, at every corner with
       both diodes. It misses with the small diode. Open.
   * - R3
     - 2 uA of average light pulls N1 and SRC down, the sink towards triode
       and N2 up past the buffer's input range.
     - risks flatness and thd
     - The level servo holds N2 whatever the light. The sink's margins and
       the flatness with 2 uA are printed at the calibrated code.
     - receiver.sink_margin_light_v and flatness_light_db (rows sink_light
       and flatness_light). The sink's cascode leaves saturation at
       fast_hot. Open.
   * - R4
     - Pole and zero do not track where R_in and R_eq meet parts that are
       not rhigh, so a temperature excursion moves the flatness.
     - risks flatness on silicon
     - None in the circuit. The excursion bench ran both searches at the
       corner's own temperature until the changes of R10 to R19 were made
       (doc/failures.rst, "Bench checks that checked nothing"); it now runs
       them at -40 and 105 C and shows 0.53 dB at worst at tt.
     - excursion.flatness_cross_db at tt, both diodes (row
       temperature_excursion).
   * - R5
     - RST_N was released exactly on a clock edge.
     - hazard
     - A two-flop synchronizer in the sequencer: reset is asserted at once
       and released on the second rising edge after RST_N rises. A release on
       the edge moves the schedule by at most one cycle.
     - The sequencer testbench releases reset at 61 phases of the clock,
       including inside the last 10 ps before an edge (make test-rtl), and
       receiver.cal_time_us.
   * - R6
     - N2 sits above the buffer's input range at slow_cold because it is a
       small difference of two bias-tracking currents.
     - blocks thd at slow_cold
     - The level servo (xschem/level.sch) holds N2 by trimming part of the
       equalizer's bleed, now at VDDA - 0.6 VREF, 0.36 V below VDDA (R15).
     - thd.thd_db at every corner, receiver.n2_headroom_v (row
       n2_headroom), level_loop.phase_margin_deg (row level_stability).
   * - R7
     - The added code gave 2 LSB at fast_hot with the small diode.
     - blocks code_error
     - The sequencer holds the search result as it is.
     - receiver.code_error_lsb at every corner; ``make diode-scan``
       (doc/diode_scan.rst): over one code step in ten steps at tt the
       code lands on the flattest code or one below it (6 of 20 points),
       never further.
   * - R8
     - The bleeds, the sink and its gate filter carry half the noise power.
     - misses the noise stretch row
     - The sink's gate filter has 6 pF in place of 2 pF, and part of the
       equalizer's bleed moved into the degenerated trim. The per-device
       table is in doc/design.rst.
     - noise.inoise_na at every corner. The stretch row stays open.
   * - R9
     - The step source's loop had no stability row.
     - risks the calibration step
     - R_z raised to 75 kOhm, tail and C_c halved.
     - step_loop.phase_margin_deg at every corner (row
       step_source_stability).
   * - R10
     - Average light moves every level after IN: 2 uA adds 0.9 dB, 5 uA
       gives 2.6 dB of flatness and 10 uA stops the channel.
     - limits the IP to a few uA of light
     - A DC restore cell at IN (xschem/dc_restore.sch): a cascoded NMOS
       sink driven by a slow two-stage integrator that holds IN a few mV
       above V_B, fast while RST_N is low and held while CAL_ON is high
       (doc/design.rst, "DC restore").
     - The failing cases of 2, 5 and 10 uA lie inside the light bench's
       0, 2, 20 and 50 uA at the flattest dark code, every corner, both
       diodes: rows light_zt (10 MHz within 1 dB of the dark figure) and
       light_flatness. THD on 20 uA of light (thd_light), the loop's
       stability and crossover (restore_stability, restore_crossover),
       the sink off in the dark (restore_off_dark), and the 1.08 V, 105 C
       points with 2 uA (sink_light_hot_low_supply,
       flatness_light_hot_low_supply). ``make light-plot`` for 0 to 50 uA.
   * - R11
     - At 1.08 V and 105 C N2 has no level that suits both M4 and the
       buffer, and the sink has no room under SRC.
     - blocks thd inside the specified range
     - The cascode M4 is removed, the buffer's input pair is folded into
       PMOS sources and reaches VDDA - 0.1 V, N2 sits at VDDA - 0.6 VREF, the
       equalizer and the buffer take a V_GS/R bias and the sink is wider.
     - Rows thd_hot_low_supply, pair_hot_low_supply, output_hot_low_supply,
       eq_hot_low_supply, sink_hot_low_supply,
       sink_resistance_hot_low_supply and flatness_hot_low_supply (THD
       bench at fast_hot and slow_cold taken to 1.08 V and 105 C), and
       ``make crossings``.
   * - R12
     - With the 0.52 pF diode one code's tail is 0.48 of the decision row
       at slow_cold, and the step could not grow.
     - risks code_error on silicon
     - A 1.3 times larger step, late holds averaging over about 12 ns and a
       preamplifier with half its noise after auto-zero. The early hold
       stays at 15 ns (doc/failures.rst, "Early holds nearer their edge").
     - decision_snr at every corner (met); ``make crossings`` gives 0.96
       to 3.3 with the 0.52 pF diode at the six crossings, 0.96 with slow
       devices and wcs passives at 1.08 V and 105 C (listed in
       signoff/pending); ``make decision-yield``.
   * - R13
     - The calibrated code sits one code below the flattest one in most of
       the diode scan, so noise or mismatch can add a second code.
     - risks code_error on silicon
     - Not centred. The scan's mean signed code error is -0.65 LSB: the
       2.0 pF diode calibrates one code below its flattest code at every
       scan point and every mismatch sample at tt, and the 0.52 pF diode
       on it or one below. A shift of the null by the hold timing or the
       JOIN weights acts on every corner alike, and fast_hot's 2.0 pF diode
       already lands one code above (30 against 29), so it would go to two;
       none was tried in the circuit.
     - ``make diode-scan`` (doc/diode_scan.rst), mean signed code error;
       ``make mismatch``; ``make decision-yield`` for the share of
       calibrations that noise takes further.
   * - R14
     - CI took up to 195 CPU-minutes, above what two cores give in
       CI's 120 minutes.
     - risks CI's time limit
     - The comparator bench finds the offset by a successive
       approximation of five trials after two warm-up trials instead of a
       16-trial ramp (about 57 s a sample against 131 s), and every new
       level row sits on the THD bench, which already had the sweep.
     - CI CPU time printed by .ci/run.
   * - R15
     - A servo target at a fixed margin above M4's need puts N2 70 mV below
       VDDA at fast_hot and pushes the trim into triode.
     - would block n2_headroom
     - M4 is gone and N2 sits at VDDA - 0.6 VREF (0.36 V below VDDA),
       inside the window between M3's need and the buffer's output PMOS,
       with the trim saturated. It sits below the window's middle (0.3 V)
       for the comparator's offset at fast_hot (doc/failures.rst, "Level
       servo at a fixed drop from VDDA").
     - Rows eq_headroom, output_headroom and n2_headroom at every corner,
       the hot low-supply rows, and the trim's margin in the exploration
       runs of doc/failures.rst.
   * - R16
     - A wide-swing cascode bias alone leaves the sink and its cascode
       40 mV short at the bottom of the signal at 1.08 V and 105 C.
     - would block the sink margin
     - The V_DSAT sum came down through the V_GS/R bias and a sink of
       1280/4 um, and MCD splits the rest.
     - Rows sink_hot_low_supply and thd_hot_low_supply in the dark, and
       sink_light_hot_low_supply with 2 uA of light, which the DC restore
       takes off IN down to its offset current.
   * - R17
     - The step can grow only about 1.3 times before the sink's cascode
       loses its margin at the bottom of the step.
     - would leave decision_snr missed
     - The step is 1.3 times larger, and fast_hot's decisions were checked
       with the decide bench and then with the full calibration.
     - decision_snr and code_error at every corner, ``make crossings``.
   * - R18
     - 20 uA of light adds shot noise that takes the decision below its
       margin, and a slow restore loop leaves the light at IN when
       calibration starts.
     - would make calibration under light fail
     - Calibration is specified in the dark and under constant light up to
       2 uA, and the decision estimate includes the 2qI of 2 uA. The
       restore loop runs about a hundred times faster while RST_N is low.
     - decision_snr with 2 uA of light at every corner, calibration_light
       (a calibration under 2 uA at tt, both diodes), ``make
       light-powerup`` for the time RST_N must stay low with 50 uA
       (doc/light_powerup.rst).
   * - R19
     - Levels at the calibrated code at the crossings need a calibration
       transient each.
     - would break the CI budget
     - The hot low-supply rows take the levels at the sweep's flattest code
       from .op and .ac on the THD bench; the calibration at the crossings
       stays in ``make crossings``.
     - CPU time printed by .ci/run.
   * - B1
     - At -40 C a VDDA ramp of 2 us or slower latches the V_GS/R loop at
       four to eleven times its current.
     - channel dead cold
     - MS5 senses CB, which the start-up pull lifts, not CA, which it
       holds low.
     - bias_ramp rows, ``make bias-ramps``.
   * - D1
     - In the dark, calibration with RST_N released 2 us after a supply
       ramp fails at tt with either diode too.
     - blocks code_error
     - None known; the port table withdraws the 2 us rule for the dark.
     - powerup_calibration, at slow_cold only. Open.

The design moved away from the plan in these places, each for a reason
recorded in doc/failures.rst: the equalizer has no cascode and its bleed and
trim sit at N2, a V_GS/R reference biases the equalizer and the buffer, the
sink is cascoded, the bank spans 1.2 to 8.5 pF with r = 1.065, a level servo
holds N2 at VDDA - 0.6 VREF, and the sequencer holds the search result without
adding a code.
