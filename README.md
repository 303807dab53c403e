# atazero-receiver

atazero-receiver is a hard IP block for an automotive microcontroller on IHP SG13G2. It is the
receiver channel for 650 nm plastic-optical-fibre links: a PIN photodiode's current goes in, and a
voltage for the on-chip ADC and slicer comes out at about 80 dBOhm and 80 MHz into 2 pF. A
high-impedance input stage integrates the photocurrent on the diode's capacitance, and an
equalizer puts a zero on that pole. Because the pole moves with process and with the diode fitted,
the zero's capacitor is a 5-bit bank, and the block finds its code by itself after reset. A slow
servo holds the equalizer's output level 0.36 V below the supply (VDDA - 0.6 VREF), where the
equalizer and the buffer keep their saturation from 1.08 to 1.32 V and -40 to 105 C.

```
            VDDA                                              CLK RST_N CAL_EN CODE_IN
             |  photodiode                                       |
   step ->---+---- IN ---[lna]--- N1 ---[eq]---+--- N2 ---[buffer]--- OUT ---+--- ADC 2 pF
   source    |     R_in   M1/M2    M3, R_f      |     folded, class AB        |
             |            cascode  R_eq, C_eq, |                             |
             |                     sink, trim  |                        [sampler] 8 x 1 pF
             |                       |     [level] servo                [preamp] auto-zeroed
             |                  [ceq_bank] <-- T[30:0] --+              [latch]  StrongARM
             |                                           |                   |
           [bias] beta multiplier, V_GS/R loop      [cal_seq] <----------- COMP
```

## Results

The sign-off table below is `spec/table.md` of `signoff run signoff/receiver.toml`, run by
`bash .ci/run` on a clean clone of commit 756436c (19 minutes of wall time on 8 cores, 99
CPU-minutes: 5875 s user and 69 s system), which ended SIGNOFF PASS on every configuration
(with no ../shared/lock beside that clone, signoff printed its lock check as not applicable). It
gives the worst figure of each row over the three corners, both diodes and, where a row asks,
10 mismatch samples. The input stage, the equalizer and the C_eq bank are simulated from their
extracted layouts in every transistor row, and the other blocks from their schematics, so signoff
calls each figure "on the schematic". The model rows come from the real-number model with
parameters fitted at each corner, and the logic and flow rows from RTL and the stock flow. The
three drawn blocks pass DRC, LVS and their own rows in signoff/lna.toml, eq.toml and
ceq_bank.toml (SIGNOFF PASS each), and the four planted faults are caught.
[doc/datasheet.rst](doc/datasheet.rst) is generated from the same run.

Every binding row is met at the three corners. Inside the specification's ranges two cases still
miss and stay on [signoff/pending](signoff/pending), each after recorded attempts in
doc/failures.rst: the comparator's offset at 1.08 V with slow devices (250 and 270 uV against
150 uV), and, with wcs passives at 1.08 V and 105 C, the bandwidth (72 and 77 MHz against
80 MHz) with the rows that go with it (doc/crossings.rst). The two stretch rows, noise and THD,
are printed and missed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Mid-band transimpedance at 10 MHz, 2.0 pF diode, calibrated code | at least 79 | 81.164 | dBOhm | tt cpd=2e-12 | 81.164 | 81.799 | met on the schematic |
| -3 dB bandwidth after calibration, 2.0 pF diode | at least 80 | 95.389 | MHz | tt cpd=2e-12 | 95.389 | 98.106 | met on the schematic |
| Largest deviation from the 10 MHz gain, 200 kHz to 40 MHz, at the calibrated code, either diode | at most 0.8 | 0.47895 | dB | tt cpd=5.2e-13 | 0.2675 | 0.47895 | met on the schematic |
| The same deviation at the code that reset leaves, printed only | no limit | 2.8003 | dB | tt cpd=5.2e-13 | 2.6595 | 3.8439 | measured on the schematic (stretch) |
| Flatness at the best of all 32 codes, under mismatch, either diode | at most 0.8 | 0.51242 | dB | tt cpd=5.2e-13 sample 3 | 0.29699 | 0.51242 | met on the schematic |
| Calibration done after reset release, 20 MHz clock, whole circuit on transistors | at most 6 | 5.0396 | us | tt cpd=5.2e-13 | 5.0396 | 5.0396 | met on the schematic |
| Input-referred noise, 1 to 80 MHz, 105 C, 2.0 pF diode, no photocurrent, code held at the best of 32 (.noise) | at most 40 | 25.944 | nA | fast_hot cpd=2e-12 temp=105 | 25.266 | 25.944 | met on the schematic |
| Stretch: input-referred noise, 1 to 80 MHz, 105 C | at most 25 | 25.944 | nA | fast_hot cpd=2e-12 temp=105 | 25.266 | 25.944 | missed on the schematic (stretch) |
| THD for 2 uA peak-to-peak photocurrent at 10 MHz, 2.0 pF diode | at most -36 | -37.997 | dB | slow_cold cpd=2e-12 | -45.294 | -37.997 | met on the schematic |
| Stretch: THD for 2 uA peak-to-peak at 10 MHz | at most -42 | -37.997 | dB | slow_cold cpd=2e-12 | -45.294 | -37.997 | missed on the schematic (stretch) |
| Supply power with calibration idle, from a transient | at most 6.2 | 3.2699 | mW | tt cpd=2e-12 | 3.2699 | 3.2699 | met on the schematic |
| The sweep finds the best code, and the comparator decides correctly two codes below and two codes above it | at least 1 | 1 |  | tt cpd=5.2e-13 | 1 | 1 | met on the schematic |
| Distance of the calibrated code from the best code of a 32-code sweep, either diode | at most 1 | 1 | LSB | tt cpd=2e-12 | 0 | 1 | met on the schematic |
| Input-referred offset of the sampler, preamplifier and latch after auto-zero, under mismatch | at most 150 | 90 | uV | tt sample 10 | 10 | 90 | met on the schematic |
| Phase margin of the unity-gain buffer loop with the 2 pF ADC load | at least 50 | 64.549 | deg | slow_cold | 64.549 | 76.059 | met on the schematic |
| Phase margin of the calibration step source's regulation loop, loaded by IN as in the channel | at least 50 | 78.528 | deg | fast_hot | 78.528 | 131.98 | met on the schematic |
| Beta-multiplier current within 5 % of its final value after the supply ramp, from all nodes at zero | at most 2 | 1.199 | us | slow_cold | 1.0044 | 1.199 | met on the schematic |
| Mid-band transimpedance of the real-number model against the transistors at the same corner | at most 0.5 | 0.25447 | dB | fast_hot cpd=2e-12 | 0.10403 | 0.25447 | met on the schematic |
| Failures of the self-checking sequencer bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations after detailed routing in the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5 % derate | at least 0 | 9.645 | ns | tt | 9.645 | 9.645 | met |
| Worst hold slack at the slow and fast corners with a 5 % derate | at least 0 | 0.118 | ns | tt | 0.118 | 0.118 | met |
| Mid-band transimpedance of the real-number model at 10 MHz, 2.0 pF diode, at the code that the model calibrates to, with parameters from the corner's block runs | at least 79 | 80.761 | dBOhm | fast_hot cpd=2e-12 | 80.761 | 81.988 | met on the schematic |
| Phase margin of the level servo that holds N2, loaded as in the channel | at least 50 | 97.309 | deg | tt | 97.309 | 98.722 | met on the schematic |
| N2's margin to the top of the buffer's input range: the least V_DS - V_DSAT of the buffer's input pair at the calibrated code, which must stay saturated | at least 0 | 0.30228 | V | fast_hot cpd=5.2e-13 | 0.30228 | 0.5949 | met on the schematic |
| The equalizer's output device M3 stays saturated with N2 held by the level servo: its least V_DS - V_DSAT at the calibrated code | at least 0 | 0.15208 | V | tt cpd=5.2e-13 | 0.15208 | 0.16833 | met on the schematic |
| The buffer's output PMOS stays saturated with OUT at N2's level: its least V_DS - V_DSAT at the calibrated code | at least 0 | 0.14662 | V | fast_hot cpd=5.2e-13 | 0.14662 | 0.24318 | met on the schematic |
| The flattest code keeps two codes of the bank to spare at either end, either diode | at least 2, at most 29 | 2 |  | slow_cold cpd=5.2e-13 | 2 | 29 | met on the schematic |
| The sink and its cascode stay saturated with 2 uA of average photocurrent: least \|V_DS\| - V_DSAT at the calibrated code | at least 0 | 0.034542 | V | slow_cold cpd=5.2e-13 | 0.034542 | 0.052715 | met on the schematic |
| Flatness at the code calibrated in the dark, taken with 2 uA of average photocurrent, either diode | at most 0.8 | 0.52019 | dB | fast_hot cpd=5.2e-13 | 0.28889 | 0.52019 | met on the schematic |
| One code's tail at the decision over the comparator offset limit plus 3 sigma of noise, an estimate from .noise (OUT through each hold's RC, kT/C and the preamplifier), either diode | at least 1 | 1.1968 |  | tt cpd=5.2e-13 | 1.1968 | 3.259 | met on the schematic |
| Flatness at the flattest code found at -40 C, taken at 105 C, and the other way round, either diode | at most 0.8 | 0.53451 | dB | tt cpd=2e-12 | 0.45656 | 0.53451 | met on the schematic |
| Code after a 1 us VDDA ramp from zero with RST_N released 2 us later, against the flattest code, 0.52 pF diode | at most 1 | 0 | LSB | slow_cold cpd=5.2e-13 | 0 | 0 | met on the schematic |
| The V_GS / R current that biases the equalizer and the buffer within 5 % of its final value after the supply ramp, from all nodes at zero | at most 2 | 0.96624 | us | slow_cold | 0.78192 | 0.96624 | met on the schematic |
| THD for 2 uA peak-to-peak photocurrent at 10 MHz, 2.0 pF diode, at 1.08 V and 105 C | at most -36 | -39.855 | dB | slow_cold cpd=2e-12 temp=105 vdd=1.08 vddd=1.08 | -43.755 | -39.855 | met on the schematic |
| The buffer's input pair saturated at 1.08 V and 105 C in the dark: least V_DS - V_DSAT at the flattest code | at least 0 | 0.28934 | V | fast_hot cpd=5.2e-13 temp=105 vdd=1.08 vddd=1.08 | 0.28934 | 0.4179 | met on the schematic |
| The buffer's output PMOS saturated at 1.08 V and 105 C in the dark: least V_DS - V_DSAT at the flattest code | at least 0 | 0.15301 | V | fast_hot cpd=5.2e-13 temp=105 vdd=1.08 vddd=1.08 | 0.15301 | 0.1801 | met on the schematic |
| The equalizer's M3 saturated at 1.08 V and 105 C in the dark: least V_DS - V_DSAT at the flattest code | at least 0 | 0.068174 | V | fast_hot cpd=5.2e-13 temp=105 vdd=1.08 vddd=1.08 | 0.068174 | 0.10747 | met on the schematic |
| The sink and its cascode saturated at 1.08 V and 105 C in the dark: least V_DS - V_DSAT at the flattest code | at least 0 | 0.037524 | V | slow_cold cpd=5.2e-13 temp=105 vdd=1.08 vddd=1.08 | 0.037524 | 0.040938 | met on the schematic |
| Output resistance of the sink and its cascode over R_eq at 1.08 V and 105 C in the dark, from their operating point | at least 20 | 21.933 |  | slow_cold cpd=5.2e-13 temp=105 vdd=1.08 vddd=1.08 | 21.933 | 38.214 | met on the schematic |
| Flatness at the sweep's flattest code at 1.08 V and 105 C, either diode | at most 0.8 | 0.77417 | dB | slow_cold cpd=2e-12 temp=105 vdd=1.08 vddd=1.08 | 0.25894 | 0.77417 | met on the schematic |

Figures for each corner and diode from the same run (lna, eq and ceq_bank extracted, the rest
schematic; the model rows from the real-number model with parameters fitted at the corner), written
out of the run's folders:

| Figure | tt, 2.0 pF | tt, 0.52 pF | slow_cold, 2.0 pF | slow_cold, 0.52 pF | fast_hot, 2.0 pF | fast_hot, 0.52 pF |
|---|---|---|---|---|---|---|
| Transimpedance at 10 MHz (dBOhm) | 81.2 | 81.0 | 81.8 | 81.6 | 81.2 | 80.7 |
| -3 dB bandwidth (MHz) | 95 | 183 | 98 | 194 | 96 | 198 |
| Flatness at the calibrated code (dB) | 0.43 | 0.48 | 0.43 | 0.37 | 0.27 | 0.47 |
| Flatness at reset code 16 (dB) | 3.82 | 2.80 | 3.84 | 3.51 | 3.41 | 2.66 |
| Calibrated code | 26 | 3 | 25 | 2 | 30 | 7 |
| Flattest code | 27 | 3 | 26 | 2 | 29 | 7 |
| Calibration time (us) | 5.04 | 5.04 | 5.04 | 5.04 | 5.04 | 5.04 |
| Supply power, calibration idle (mW) | 3.27 | 3.27 | 1.92 | 1.92 | 4.91 | 4.91 |
| N2 headroom to the buffer (V) | 0.450 | 0.450 | 0.595 | 0.595 | 0.302 | 0.302 |
| Margin of M3 (V) | 0.152 | 0.152 | 0.168 | 0.168 | 0.155 | 0.155 |
| Margin of the buffer output device (V) | 0.191 | 0.191 | 0.243 | 0.243 | 0.147 | 0.147 |
| Sink margin with 2 uA of light (V) | 0.044 | 0.044 | 0.035 | 0.035 | 0.053 | 0.053 |
| Flatness with 2 uA of light (dB) | 0.40 | 0.40 | 0.39 | 0.42 | 0.29 | 0.52 |
| One code's tail at the decision (uV) | 1196 | 588 | 1592 | 815 | 1106 | 763 |
| Decision noise, estimate from .noise (uV) | 125 | 114 | 113 | 98 | 152 | 140 |
| Tail / (150 uV + 3 sigma) | 2.27 | 1.20 | 3.26 | 1.83 | 1.83 | 1.34 |
| Off bank plate, least and greatest during calibration (V) | 1.07 to 1.20 | 1.07 to 1.20 | -0.09 to 0.41 | -0.10 to 0.08 | 1.24 to 1.34 | 1.23 to 1.34 |

The rows at 1.08 V and 105 C take the devices and passives of slow_cold and fast_hot to that
supply and temperature, and run no tt case.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Noise, 1 to 80 MHz, 105 C, 2.0 pF (nA) | 25.3 | 25.5 | 25.9 |
| THD, 2.0 pF (dB) | -40.7 | -38.0 | -45.3 |
| THD at 1.08 V and 105 C, 2.0 pF (dB) | - | -39.9 | -43.8 |
| Flatness at the flattest code at 1.08 V and 105 C, 2.0 pF (dB) | - | 0.77 | 0.26 |
| Buffer phase margin (deg) | 73.6 | 64.5 | 76.1 |
| Step source phase margin (deg) | 113.6 | 132.0 | 78.5 |
| Level servo phase margin (deg) | 97.3 | 98.2 | 98.7 |
| Beta-multiplier start-up (us) | 1.19 | 1.20 | 1.00 |
| V_GS/R reference start-up (us) | 0.95 | 0.97 | 0.78 |
| Model against transistors at 10 MHz (dB) | 0.104 | 0.189 | 0.254 |
| Model transimpedance at 10 MHz (dBOhm) | 81.27 | 81.99 | 80.76 |

The equalized response at tt with the 2.0 pF diode, from the receiver run of the same sign-off
(lna, eq and ceq_bank extracted), drawn by tcl/plot_response.tcl as `make demo` draws it:

![Response](doc/response_tt.png)

Recorded outside CI, with lna, eq and ceq_bank extracted:

- [doc/crossings.rst](doc/crossings.rst) (`make -j3 crossings` at commit be687bc for the first four
  crossings, and its targets for the two crossings with wcs passives at 1.08 V and 105 C at commit
  756436c, with the same circuit; not timed, because the scan and mismatch runs shared the
  machine): the block benches, the receiver and THD at six crossings of the specification's ranges.
  THD is -38.4 to -43.1 dB, every calibration lands within one code of the flattest code, the
  buffer keeps 57 degrees or more and the level servo 96 or more. The comparator bench prints 250
  and 270 uV with slow devices at 1.08 V (105 C, and bcs passives at -40 C), against 150 uV. With
  wcs passives at 1.08 V and 105 C the bandwidth with the 2.0 pF diode is 72.3 MHz (fast devices)
  and 77.2 MHz (slow), the flatness 0.90 dB with fast devices, the decision estimate 0.96 with
  slow devices and the 0.52 pF diode, and the rows with 2 uA of light miss there too. Both cases
  are on signoff/pending, with their attempts in doc/failures.rst.
- [doc/mismatch.rst](doc/mismatch.rst) (`make mismatch` at commit be687bc): calibration at tt
  under 10 fixed-seed mismatch samples with both diodes. Every sample calibrates within one code
  of its flattest code; the 2.0 pF diode lands one code below it in all eleven runs, the 0.52 pF
  diode on it in ten.
- [doc/diode_scan.rst](doc/diode_scan.rst) (`make diode-scan` at commit be687bc): calibration at tt
  with each diode scaled over one code step in ten steps. 7 of the 20 points land on the flattest
  code and 13 one code below it, none further; the mean signed code error is -0.65 LSB, so the
  null is not centred on the flattest code (doc/design_review.rst, R13).
- [doc/decision_yield.rst](doc/decision_yield.rst) (`make decision-yield SIGMA_RUN=...` with the
  sign-off build of commit 756436c, 24 minutes with RECORD_JOBS=4): 300 calibrations of the channel
  model at each corner and diode with Gaussian noise at the latch, sigma from that run's receiver
  benches (98 to 152 uV). The model calibrates one code below its own flattest code without noise
  in five of the six cases and two below at tt with the 0.52 pF diode, where the transistors land
  on their flattest code (3). With noise, no calibration of the 2.0 pF diode ends more than one
  code off at tt and fast_hot, and 5 % do at slow_cold; with the 0.52 pF diode 4.7 % do at
  fast_hot, 18.7 % at slow_cold and 52.3 % at tt, most of them from the model's own offset of the
  null.
- [doc/datasheet.rst](doc/datasheet.rst) (`make datasheet`): written from the sign-off build of
  `bash .ci/run` on a clean clone of commit 756436c and from `make model-records` at commit
  7d5bc7a, whose model parameters are those of the same circuit.

## Layout

The input stage, the equalizer and the C_eq bank are drawn, each by one Magic script in layout/
that places the kit's device generators. `make layout` writes their GDS into build/ and `make
pictures` draws them. Areas are the bounding boxes of the GDS that `bash .ci/run` built on a
clean clone of commit 756436c (doc/datasheet.rst, Layout).

| Block | Area | Picture |
|---|---|---|
| lna | 16,405 um2 | ![lna](doc/layout_lna.png) |
| eq | 21,893 um2 | ![eq](doc/layout_eq.png) |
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

Longer runs are make targets whose results are recorded in doc/: `make crossings`, `make mismatch`,
`make diode-scan` and `make decision-yield`. `make model-params` writes the model's typical parameters
(model/rx_params_tt.sv), `make model-records` runs the model over diodes, temperature and a PRBS-7
pattern, and `make datasheet` writes doc/datasheet.rst from a sign-off build, those records and
doc/decision_yield.rst.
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
| OUT | analog out | to the ADC and slicer, 2 pF, at about VDDA - 0.6 VREF (0.84 V at 1.2 V) |
| VREF | analog in | 0.6 V reference, sets the calibration step and, as 0.6 VREF, the drop from VDDA to N2 and OUT |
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
