Design review
=============

The plan was reviewed before design work began (findings F1 to F10), and a
second reading of the plan added six cases (C1 to C6). The first circuit was
then reviewed as built (R1 to R9). Each row below gives the failing case in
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
     - No run prints the plate voltage yet. Open.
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
     - noise.out_noise_uv is a .noise estimate of the output noise. The
       decision_snr figure and its row are not built. Open.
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
     - sweep.best_code at every corner. The sink rule is open.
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
     - No block is drawn yet. Once lna, eq and ceq_bank are drawn, the
       receiver benches include their extracted netlists at every corner.
     - Not built. Open.
   * - C2
     - The second trial overwrote the first, so nothing was averaged, and
       no row judges the decision noise.
     - risks code_error on silicon
     - The sampler has two capacitor sets. A trial writes one set, and JOIN
       joins both before LATCH, so the decision sees the mean of two trials.
     - The sequencer testbench checks SELA and SELB per trial. The
       decision_snr row is not built. Open.
   * - C3
     - The microcontroller may release RST_N before the bias has started.
     - risks code_error
     - The port table asks for RST_N low until 2 us after VDDA is in range.
     - A calibration run from a supply ramp is not built. Open.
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
       lets the channel settle. Calibration takes 99 cycles, 4.95 us.
     - The sequencer testbench, receiver.cal_time_us.
   * - C6
     - 2 uA of average photocurrent moves N1 by about 200 mV at slow_cold.
     - risks gain and flatness
     - No change yet.
     - A check with 2 uA DC at slow_cold is not built. Open.

The first-cut design moved away from the plan in three places, each for a
reason recorded in doc/failures.rst: the equalizer has a cascode M4 with the
bleed at its source, the sink is cascoded, and the bank spans 1.2 to 8.5 pF
with r = 1.065.
