# atazero-receiver

atazero-receiver is a hard IP block for an automotive microcontroller on IHP SG13G2. It is the
receiver channel for 650 nm plastic-optical-fibre links: a PIN photodiode's current goes in, and a
voltage for the on-chip ADC and slicer comes out at about 80 dBOhm and 80 MHz into 2 pF. A
high-impedance input stage integrates the photocurrent on the diode's capacitance, and an
equalizer puts a zero on that pole. Because the pole moves with process and with the diode fitted,
the zero's capacitor is a 5-bit bank, and the block finds its code by itself after reset. A slow
servo holds the equalizer's output level at 3/4 of the supply, so the buffer keeps its input range
over process, supply, temperature and light.

```
            VDDA                                              CLK RST_N CAL_EN CODE_IN
             |  photodiode                                       |
   step ->---+---- IN ---[lna]--- N1 ---[eq]---+--- N2 ---[buffer]--- OUT ---+--- ADC 2 pF
   source    |     R_in   M1/M2    M3/M4  R_f  |         class AB            |
             |            cascode  R_eq, C_eq, |                             |
             |                     sink, trim  |                        [sampler] 8 x 1 pF
             |                       |     [level] servo                [preamp] auto-zeroed
             |                  [ceq_bank] <-- T[30:0] --+              [latch]  StrongARM
             |                                           |                   |
           [bias] beta multiplier, start-up         [cal_seq] <----------- COMP
```

## Results

The sign-off table below is `spec/table.md` of `signoff run signoff/receiver.toml`, run by
`bash .ci/run` on a clean clone of commit 8b4fdca (34 minutes of wall time on 8 cores, 183
CPU-minutes). It gives the worst figure of each row over the three corners, both diodes and, where a
row asks, 10 mismatch samples. The input stage, the equalizer and the C_eq bank are simulated from
their extracted layouts in every row, and the other blocks from their schematics, so signoff calls
each figure "on the schematic". The three drawn blocks pass DRC, LVS and their own rows in
signoff/lna.toml, eq.toml and ceq_bank.toml (SIGNOFF PASS each).

Since that run the sequencer gained a reset synchronizer (calibration time now 5.04 us in the
receiver runs), the sink's cascode bias diode was resized, and the model, the logic bench and the
flow were built. Their rows are not yet in the table below, which still shows them as not measured.
From single-bench runs of this work (`signoff sim`, lna, eq and ceq_bank extracted):

| Row | Limit | Figure | Run |
|---|---|---|---|
| Model against transistors at 10 MHz (model_agreement) | at most 0.5 dB | 0.054, 0.106 and 0.172 dB at tt, slow_cold and fast_hot | model bench, 2.0 pF |
| Model transimpedance at 10 MHz (model_zt_midband, project row) | at least 79 dBOhm | 80.19 to 81.86 dBOhm | model bench, 2.0 pF |
| Failures of the sequencer bench around the model (logic_bench) | at most 0 | 0 of 13 cases | logic bench, model/rx_params_tt.sv |
| Violations after detailed routing (flow_routing) | at most 0 | 0 | flow bench |
| Setup slack, slow and fast corners, 5 % derate (flow_setup) | at least 0 ns | 9.645 ns | flow bench |
| Hold slack, slow and fast corners, 5 % derate (flow_hold) | at least 0 ns | 0.118 ns | flow bench |
| Sink margin with 2 uA of light (sink_light) | at least 0 V | 0.024 V at worst (fast_hot) | receiver bench at three corners, both diodes |

The decision estimate with the small diode (decision_snr) is still missed after three recorded
attempts (doc/failures.rst) and stays on [signoff/pending](signoff/pending), as do the three
crossings of doc/crossings.rst, which have had no attempt yet, and the datasheet, whose generator
(tcl/datasheet.tcl, `make datasheet`) is written but has not yet been run on a sign-off build of
this design.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Mid-band transimpedance at 10 MHz, 2.0 pF diode, calibrated code | at least 79 | 80.349 | dBOhm | fast_hot cpd=2e-12 | 80.349 | 81.75 | met on the schematic |
| -3 dB bandwidth after calibration, 2.0 pF diode | at least 80 | 139.58 | MHz | slow_cold cpd=2e-12 | 139.58 | 143.75 | met on the schematic |
| Largest deviation from the 10 MHz gain, 200 kHz to 40 MHz, at the calibrated code, either diode | at most 0.8 | 0.38396 | dB | tt cpd=2e-12 | 0.15386 | 0.38396 | met on the schematic |
| The same deviation at the code that reset leaves, printed only | no limit | 2.7769 | dB | tt cpd=5.2e-13 | 2.6712 | 3.8054 | measured on the schematic (stretch) |
| Flatness at the best of all 32 codes, under mismatch, either diode | at most 0.8 | 0.38406 | dB | tt cpd=5.2e-13 sample 2 | 0.1626 | 0.38406 | met on the schematic |
| Calibration done after reset release, 20 MHz clock, whole circuit on transistors | at most 6 | 4.9396 | us | tt cpd=5.2e-13 | 4.9396 | 4.9396 | met on the schematic |
| Input-referred noise, 1 to 80 MHz, 105 C, 2.0 pF diode, no photocurrent, code held at the best of 32 (.noise) | at most 40 | 27.906 | nA | fast_hot cpd=2e-12 temp=105 | 25.919 | 27.906 | met on the schematic |
| Stretch: input-referred noise, 1 to 80 MHz, 105 C | at most 25 | 27.906 | nA | fast_hot cpd=2e-12 temp=105 | 25.919 | 27.906 | missed on the schematic (stretch) |
| THD for 2 uA peak-to-peak photocurrent at 10 MHz, 2.0 pF diode | at most -36 | -37.138 | dB | slow_cold cpd=2e-12 | -43.219 | -37.138 | met on the schematic |
| Stretch: THD for 2 uA peak-to-peak at 10 MHz | at most -42 | -37.138 | dB | slow_cold cpd=2e-12 | -43.219 | -37.138 | missed on the schematic (stretch) |
| Supply power with calibration idle, from a transient | at most 6.2 | 3.513 | mW | tt cpd=2e-12 | 3.513 | 3.513 | met on the schematic |
| The sweep finds the best code, and the comparator decides correctly two codes below and two codes above it | at least 1 | 1 |  | tt cpd=5.2e-13 | 1 | 1 | met on the schematic |
| Distance of the calibrated code from the best code of a 32-code sweep, either diode | at most 1 | 1 | LSB | tt cpd=2e-12 | 0 | 1 | met on the schematic |
| Input-referred offset of the sampler, preamplifier and latch after auto-zero, under mismatch | at most 150 | 80 | uV | tt sample 3 | 0 | 80 | met on the schematic |
| Phase margin of the unity-gain buffer loop with the 2 pF ADC load | at least 50 | 58.735 | deg | slow_cold | 58.735 | 75.034 | met on the schematic |
| Phase margin of the calibration step source's regulation loop, loaded by IN as in the channel | at least 50 | 65.552 | deg | fast_hot | 65.552 | 113.82 | met on the schematic |
| Beta-multiplier current within 5 % of its final value after the supply ramp, from all nodes at zero | at most 2 | 1.331 | us | slow_cold | 0.81192 | 1.331 | met on the schematic |
| Mid-band transimpedance of the real-number model against the transistors at the same corner | at most 0.5 |  | dB |  |  |  | not measured |
| Failures of the self-checking sequencer bench around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations after detailed routing in the kit's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Phase margin of the level servo that holds N2, loaded as in the channel | at least 50 | 92.441 | deg | tt | 92.441 | 94.674 | met on the schematic |
| N2's margin to the top of the buffer's input range: the least V_DS - V_DSAT of the buffer's input pair at the calibrated code, which must stay saturated | at least 0 | 0.021171 | V | fast_hot cpd=5.2e-13 | 0.021171 | 0.086024 | met on the schematic |
| The flattest code keeps two codes of the bank to spare at either end, either diode | at least 2, at most 29 | 2 |  | slow_cold cpd=5.2e-13 | 2 | 29 | met on the schematic |
| The sink and its cascode stay saturated with 2 uA of average photocurrent: least \|V_DS\| - V_DSAT at the calibrated code | at least 0 | -0.013885 | V | fast_hot cpd=5.2e-13 | -0.013885 | 0.053335 | missed on the schematic |
| Flatness at the code calibrated in the dark, taken with 2 uA of average photocurrent, either diode | at most 0.8 | 0.45793 | dB | fast_hot cpd=5.2e-13 | 0.13856 | 0.45793 | met on the schematic |
| One code's tail at the decision over the comparator offset limit plus 3 sigma of noise, an estimate from .noise (OUT through each hold's RC, kT/C and the preamplifier), either diode | at least 1 | 0.50269 |  | slow_cold cpd=5.2e-13 | 0.50269 | 1.6962 | missed on the schematic |
| Flatness at the flattest code found at -40 C, taken at 105 C, and the other way round, either diode | at most 0.8 | 0.35856 | dB | tt cpd=5.2e-13 | 0.15069 | 0.35856 | met on the schematic |
| Code after a 1 us VDDA ramp from zero with RST_N released 2 us later, against the flattest code, 0.52 pF diode | at most 1 | 0 | LSB | slow_cold cpd=5.2e-13 | 0 | 0 | met on the schematic |

Figures for each corner and diode from the same run (lna, eq and ceq_bank extracted, the rest
schematic):

| Figure | tt, 2.0 pF | tt, 0.52 pF | slow_cold, 2.0 pF | slow_cold, 0.52 pF | fast_hot, 2.0 pF | fast_hot, 0.52 pF |
|---|---|---|---|---|---|---|
| Transimpedance at 10 MHz (dBOhm) | 81.6 | 81.7 | 81.8 | 81.6 | 80.3 | 80.3 |
| -3 dB bandwidth (MHz) | 141 | 251 | 140 | 275 | 144 | 240 |
| Flatness at the calibrated code (dB) | 0.38 | 0.36 | 0.27 | 0.28 | 0.15 | 0.37 |
| Flatness at reset code 16 (dB) | 3.77 | 2.78 | 3.81 | 3.55 | 3.28 | 2.67 |
| Calibrated code | 26 | 3 | 25 | 2 | 29 | 6 |
| Flattest code | 27 | 3 | 25 | 2 | 29 | 6 |
| Calibration time (us) | 4.94 | 4.94 | 4.94 | 4.94 | 4.94 | 4.94 |
| Supply power, calibration idle (mW) | 3.51 | 3.51 | 1.67 | 1.67 | 6.56 | 6.56 |
| N2 headroom to the buffer (V) | 0.057 | 0.057 | 0.086 | 0.086 | 0.021 | 0.021 |
| Sink margin with 2 uA of light (V) | 0.053 | 0.053 | 0.024 | 0.024 | -0.014 | -0.014 |
| Flatness with 2 uA of light (dB) | 0.37 | 0.34 | 0.27 | 0.34 | 0.14 | 0.46 |
| One code's tail at the decision (uV) | 1001 | 449 | 822 | 309 | 1364 | 761 |
| Decision noise, estimate from .noise (uV) | 205 | 180 | 180 | 155 | 218 | 198 |
| Tail / (150 uV + 3 sigma) | 1.31 | 0.65 | 1.19 | 0.50 | 1.70 | 1.02 |

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Noise, 1 to 80 MHz, 105 C, 2.0 pF (nA) | 26.9 | 25.9 | 27.9 |
| THD, 2.0 pF (dB) | -40.3 | -37.1 | -43.2 |
| Buffer phase margin (deg) | 71.2 | 58.7 | 75.0 |
| Step source phase margin (deg) | 90.1 | 113.8 | 65.6 |
| Level servo phase margin (deg) | 92.4 | 92.9 | 94.7 |
| Bias start-up (us) | 1.05 | 1.33 | 0.81 |

The equalized response at tt with the 2.0 pF diode, from the receiver run of the same sign-off
(lna, eq and ceq_bank extracted), drawn by tcl/plot_response.tcl as `make demo` draws it:

![Response](doc/response_tt.png)

Recorded outside CI, with lna, eq and ceq_bank extracted:

- [doc/crossings.rst](doc/crossings.rst) (`make crossings`): the block benches, the receiver and
  THD at four crossings of the specification's ranges. At 105 C and 1.08 V, with fast or slow
  devices, the channel misses: the large diode calibrates to code 31 against a flattest code of 28
  or 29, flatness is 1.2 to 1.3 dB, THD is -32.7 dB, and the buffer's input pair and the sink leave
  saturation. Slow devices with bcs passives at -40 C give -35.7 dB of THD, and fast devices with
  wcs passives at 1.32 V and -40 C run the level servo out of range. These cases are listed in
  signoff/pending and described in doc/failures.rst.
- [doc/mismatch.rst](doc/mismatch.rst) (`make mismatch`): calibration at tt under 10 fixed-seed
  mismatch samples with both diodes. Every sample calibrates within one code of its flattest code
  (0 or 1 LSB), with 0.42 dB of flatness at worst.
- [doc/diode_scan.rst](doc/diode_scan.rst) (`make diode-scan`): calibration at tt with each diode
  scaled over one code step in ten steps. The calibrated code lands on the flattest code or one below
  it (6 of the 20 points), never further, so the sequencer keeps the search result without an
  added code.
- `make datasheet` writes doc/datasheet.rst from a sign-off build and the model's records. It has
  not been run on this design yet.

Some runs of the mismatch and scan targets hit signoff's 30-minute limit on the loaded machine and
were run again into subfolders of the same run folder, which the tables read first.

## Layout

The input stage, the equalizer and the C_eq bank are drawn, each by one Magic script in layout/
that places the kit's device generators. `make layout` writes their GDS into build/ and `make
pictures` draws them. Areas are from signoff's LVS on commit 8b4fdca.

| Block | Area | Picture |
|---|---|---|
| lna | 16,405 um2 | ![lna](doc/layout_lna.png) |
| eq | 14,700 um2 | ![eq](doc/layout_eq.png) |
| ceq_bank | 21,673 um2 | ![ceq_bank](doc/layout_ceq_bank.png) |

## Using it

Two commands set up and run everything on a fresh machine with the tools below installed. Each
installs the Debian packages it needs first (`.ci/install`).

```
make demo        # calibrate at tt with the 2.0 pF diode, print the code and figures, draw doc/response_tt.png
bash .ci/run     # then `make test`: builds from source, unit tests, signoff run on every configuration
```

`make test` netlists the xschem cells, builds the sequencer for co-simulation, draws the three
blocks and extracts them, runs the Icarus testbench of the sequencer, the d_cosim smoke test and the
Tcl tests, and then `signoff run` on signoff/ceq_bank.toml, eq.toml, lna.toml and receiver.toml.
.ci/run prints its wall time and its CPU time (user and system) at the end.

Longer runs are make targets whose results are recorded in doc/: `make crossings`, `make mismatch`
and `make diode-scan`. `make model-params` writes the model's typical parameters
(model/rx_params_tt.sv), `make model-records` runs the model over diodes, temperature and a PRBS-7
pattern, and `make datasheet` writes doc/datasheet.rst from a sign-off build and those records.
`make reltol-check` repeats the decide bench at reltol 1e-5 with 0.05 ns
steps (doc/design_review.rst, F9).

The project needs the `signoff` command, the machine's tested sign-off tool. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list. The other tools are ngspice 45 with XSPICE d_cosim, Icarus Verilog 13,
xschem and Magic with the IHP SG13G2 kit under `PDK_ROOT`, KLayout for the pictures, tclsh 8.6 and
gnuplot.

## Ports

| Port | Direction | Function |
|---|---|---|
| IN | analog in | photodiode anode; the cathode is at VDDA |
| OUT | analog out | to the ADC and slicer, 2 pF, at about 3/4 of VDDA (0.92 V at 1.2 V) |
| VREF | analog in | 0.6 V reference, sets the calibration step only |
| CLK | in | 20 MHz, 50 % duty |
| RST_N | in | low holds reset and lets the bias filters and the level servo settle fast, and its release starts calibration. Keep it low until 2 us after VDDA is in range. The release may come at any CLK phase, because the sequencer takes it through a two-flop synchronizer |
| CAL_EN | in | 1 calibrates after reset, 0 takes the code from CODE_IN |
| CODE_IN[4:0] | in | code in pin mode |
| CODE[4:0], CAL_DONE | out | code in use, and high once it is final |
| VDDA, VSSA, VDDD, VSSD | supply | 1.2 V analog and logic |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one block a schematic (ceq_bank.sch is written by ceq_bank.tcl) |
| layout/ | one Magic script a drawn block, and the picture script |
| spice/ | rx_channel, the analog level, and the d_cosim wrapper of the sequencer |
| rtl/ | the calibration sequencer in SystemVerilog |
| model/ | the channel's real-number SystemVerilog model, its typical parameters and its testbenches |
| flow/ | the sequencer's configuration and constraints for the kit's stock OpenROAD flow |
| bench/ | ngspice decks and Tcl benches that `signoff` runs |
| tcl/ | measurement procedures with their tests, the finger merge of extracted netlists, the response plot and the tables of the recorded runs |
| signoff/ | the configurations (receiver, and one for each drawn block), the locked limits and the pending list |
| doc/ | design notes, the design review and the failures met |
| tests/ | the sequencer's testbenches, the co-simulation smoke test, test inputs and planted faults |
