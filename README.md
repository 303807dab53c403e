# atazero-receiver

atazero-receiver is a hard IP block for an automotive microcontroller on IHP SG13G2. It is the
receiver channel for 650 nm plastic-optical-fibre links: a PIN photodiode's current goes in, and a
voltage for the on-chip ADC and slicer comes out at about 80 dBOhm and 80 MHz into 2 pF. A
high-impedance input stage integrates the photocurrent on the diode's capacitance, and an
equalizer puts a zero on that pole. Because the pole moves with process and with the diode fitted,
the zero's capacitor is a 5-bit bank, and the block finds its code by itself after reset. A slow
servo holds the equalizer's output level 0.36 V below the supply (VDDA - 0.6 VREF), where the
equalizer and the buffer keep their saturation from 1.08 to 1.32 V and -40 to 105 C. A DC
restore loop at IN takes the average photocurrent off the input with an NMOS sink, so the channel
keeps its transimpedance and flatness from the dark to 50 uA of average light.

```
            VDDA                                              CLK RST_N CAL_EN CODE_IN
             |  photodiode                                       |
   step ->---+---- IN ---[lna]--- N1 ---[eq]---+--- N2 ---[buffer]--- OUT ---+--- ADC 2 pF
   source    |     | |R_in M1/M2   M3, R_f      |     folded, class AB        |
             |     | +-V_B                      |                             |
             | [dc_restore] sink, integrator    |                             |
             |            cascode  R_eq, C_eq, |                             |
             |                     sink, trim  |                        [sampler] 8 x 1 pF
             |                       |     [level] servo                [preamp] auto-zeroed
             |                  [ceq_bank] <-- T[30:0] --+              [latch]  StrongARM
             |                                           |                   |
           [bias] beta multiplier, V_GS/R loop      [cal_seq] <----------- COMP
```

## Results

The sign-off table below is `spec/table.md` of `signoff run signoff/receiver.toml`, run by `bash
.ci/run` on a clean clone of commit 0bc6d4d (25 minutes of wall time on 8 cores, 144 CPU-minutes:
8534 s user and 91 s system, with a model run sharing the machine). It gives the worst figure of
each row over the three corners, both diodes and, where a row asks, 10 mismatch samples. The input
stage, the equalizer and the C_eq bank are simulated from their extracted layouts in every
transistor row, and the other blocks, the DC restore cell among them, from their schematics, as the
cells.spice of every run folder shows; signoff's status column says "on the schematic" for every
transistor row all the same. The three drawn blocks passed DRC, LVS and their own rows (SIGNOFF PASS
each), and the four planted faults of the receiver were caught. The receiver ended SIGNOFF OPEN,
because its one failing row, the dark power-up, is on the pending list.

Inside the specification's ranges these cases miss and stay on [signoff/pending](signoff/pending),
each after recorded attempts in doc/failures.rst: calibration in the dark with RST_N released 2 us
after a supply ramp, which fails at tt with either diode and at slow_cold with the 0.52 pF diode
(the row runs at slow_cold only: code 31 against 2), the comparator's offset at 1.08 V with slow
devices (250 and 270 uV against 150 uV), and, with wcs passives at 1.08 V and 105 C, the bandwidth
(72 and 77 MHz against 80 MHz) with the rows that go with it (doc/crossings.rst). The two stretch
rows, noise and THD, are printed and missed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Mid-band transimpedance at 10 MHz, 2.0 pF diode, calibrated code | at least 79 | 81.092 | dBOhm | fast_hot cpd=2e-12 | 81.092 | 81.772 | met on the schematic |
| -3 dB bandwidth after calibration, 2.0 pF diode | at least 80 | 94.904 | MHz | fast_hot cpd=2e-12 | 94.904 | 97.686 | met on the schematic |
| Largest deviation from the 10 MHz gain, 200 kHz to 40 MHz, at the calibrated code, either diode | at most 0.8 | 0.46871 | dB | fast_hot cpd=5.2e-13 | 0.23311 | 0.46871 | met on the schematic |
| The same deviation at the code that reset leaves, printed only | no limit | 2.8627 | dB | tt cpd=5.2e-13 | 2.8008 | 3.8317 | measured on the schematic (stretch) |
| Flatness at the best of all 32 codes, under mismatch, either diode | at most 0.8 | 0.52497 | dB | tt cpd=2e-12 sample 2 | 0.36973 | 0.52497 | met on the schematic |
| Calibration done after reset release, 20 MHz clock, whole circuit on transistors | at most 6 | 5.0396 | us | tt cpd=5.2e-13 | 5.0396 | 5.0396 | met on the schematic |
| Input-referred noise, 1 to 80 MHz, 105 C, 2.0 pF diode, no photocurrent, code held at the best of 32 (.noise) | at most 40 | 25.955 | nA | fast_hot cpd=2e-12 temp=105 | 25.499 | 25.955 | met on the schematic |
| Stretch: input-referred noise, 1 to 80 MHz, 105 C | at most 25 | 25.955 | nA | fast_hot cpd=2e-12 temp=105 | 25.499 | 25.955 | missed on the schematic (stretch) |
| THD for 2 uA peak-to-peak photocurrent at 10 MHz, 2.0 pF diode | at most -36 | -37.208 | dB | slow_cold cpd=2e-12 | -44.77 | -37.208 | met on the schematic |
| Stretch: THD for 2 uA peak-to-peak at 10 MHz | at most -42 | -37.208 | dB | slow_cold cpd=2e-12 | -44.77 | -37.208 | missed on the schematic (stretch) |
| Supply power with calibration idle, from a transient | at most 6.2 | 3.2954 | mW | tt cpd=2e-12 | 3.2954 | 3.2954 | met on the schematic |
| The sweep finds the best code, and the comparator decides correctly two codes below and two codes above it | at least 1 | 1 |  | tt cpd=5.2e-13 | 1 | 1 | met on the schematic |
| Distance of the calibrated code from the best code of a 32-code sweep, either diode | at most 1 | 1 | LSB | tt cpd=2e-12 | 0 | 1 | met on the schematic |
| Input-referred offset of the sampler, preamplifier and latch after auto-zero, under mismatch | at most 150 | 90 | uV | tt sample 10 | 10 | 90 | met on the schematic |
| Phase margin of the unity-gain buffer loop with the 2 pF ADC load | at least 50 | 64.549 | deg | slow_cold | 64.549 | 76.059 | met on the schematic |
| Phase margin of the calibration step source's regulation loop, loaded by IN as in the channel | at least 50 | 78.528 | deg | fast_hot | 78.528 | 131.99 | met on the schematic |
| Beta-multiplier current within 5 % of its final value after the supply ramp, from all nodes at zero | at most 2 | 1.265 | us | slow_cold | 1.0005 | 1.265 | met on the schematic |
| Mid-band transimpedance of the real-number model against the transistors at the same corner | at most 0.5 | 0.2598 | dB | slow_cold cpd=2e-12 | 0.11405 | 0.2598 | met on the schematic |
| Failures of the self-checking sequencer bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations after detailed routing in the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5 % derate | at least 0 | 9.645 | ns | tt | 9.645 | 9.645 | met |
| Worst hold slack at the slow and fast corners with a 5 % derate | at least 0 | 0.118 | ns | tt | 0.118 | 0.118 | met |
| Mid-band transimpedance of the real-number model at 10 MHz, 2.0 pF diode, at the code that the model calibrates to, with parameters from the corner's block runs | at least 79 | 80.566 | dBOhm | fast_hot cpd=2e-12 | 80.566 | 82.032 | met on the schematic |
| Phase margin of the level servo that holds N2, loaded as in the channel | at least 50 | 97.309 | deg | tt | 97.309 | 98.722 | met on the schematic |
| Transimpedance at 10 MHz with 2, 20 and 50 uA of average light against the dark figure, at the flattest dark code, either diode | at most 1 | 0.7624 | dB | slow_cold cpd=5.2e-13 | 0.59139 | 0.7624 | met on the schematic |
| Flatness with 0, 2, 20 and 50 uA of average light at the flattest dark code, either diode | at most 0.8 | 0.52899 | dB | tt cpd=5.2e-13 | 0.29127 | 0.52899 | met on the schematic |
| Code after a calibration under 2 uA of constant average light against the flattest code in the dark, either diode | at most 1 | 1 | LSB | tt cpd=5.2e-13 | 1 | 1 | met on the schematic |
| THD for 2 uA peak-to-peak photocurrent at 10 MHz on 20 uA of average light, 2.0 pF diode, at the flattest dark code | at most -36 | -37.236 | dB | slow_cold cpd=2e-12 | -48.418 | -37.236 | met on the schematic |
| Phase margin of the DC restore loop with 2 and 50 uA of average light, IN loaded as in the channel | at least 50 | 81.118 | deg | slow_cold cpd=2e-12 | 81.118 | 88.084 | met on the schematic |
| Crossover of the DC restore loop with 2 and 50 uA of average light, a decade and more below the 200 kHz where the flatness band starts | at most 5 | 3.3656 | kHz | slow_cold cpd=5.2e-13 | 2.2074 | 3.3656 | met on the schematic |
| In the dark the sink is off and the DC restore loop gain stays below 1 at every frequency | at most 0 | -54.776 | dB | fast_hot cpd=5.2e-13 | -93.35 | -54.776 | met on the schematic |
| N2's margin to the top of the buffer's input range: the least V_DS - V_DSAT of the buffer's input pair at the calibrated code, which must stay saturated | at least 0 | 0.30273 | V | fast_hot cpd=5.2e-13 | 0.30273 | 0.5949 | met on the schematic |
| The equalizer's output device M3 stays saturated with N2 held by the level servo: its least V_DS - V_DSAT at the calibrated code | at least 0 | 0.14188 | V | fast_hot cpd=5.2e-13 | 0.14188 | 0.16833 | met on the schematic |
| The buffer's output PMOS stays saturated with OUT at N2's level: its least V_DS - V_DSAT at the calibrated code | at least 0 | 0.14716 | V | fast_hot cpd=5.2e-13 | 0.14716 | 0.24318 | met on the schematic |
| The flattest code keeps two codes of the bank to spare at either end, either diode | at least 2, at most 29 | 2 |  | slow_cold cpd=5.2e-13 | 2 | 29 | met on the schematic |
| The sink and its cascode stay saturated with 2 uA of average photocurrent: least \|V_DS\| - V_DSAT at the calibrated code | at least 0 | 0.038004 | V | slow_cold cpd=5.2e-13 | 0.038004 | 0.053189 | met on the schematic |
| Flatness at the code calibrated in the dark, taken with 2 uA of average photocurrent, either diode | at most 0.8 | 0.4885 | dB | tt cpd=5.2e-13 | 0.2563 | 0.4885 | met on the schematic |
| One code's tail at the decision over the comparator offset limit plus 3 sigma of noise, an estimate from .noise (OUT through each hold's RC, kT/C and the preamplifier), either diode | at least 1 | 1.2161 |  | tt cpd=5.2e-13 | 1.2161 | 2.9777 | met on the schematic |
| Flatness at the flattest code found at -40 C, taken at 105 C, and the other way round, either diode | at most 0.8 | 0.5362 | dB | tt cpd=2e-12 | 0.47899 | 0.5362 | met on the schematic |
| Code after a 1 us VDDA ramp from zero with RST_N released 2 us later, against the flattest code, 0.52 pF diode | at most 1 | 29 | LSB | slow_cold cpd=5.2e-13 | 29 | 29 | missed on the schematic |
| The V_GS / R current that biases the equalizer and the buffer within 5 % of its final value after the supply ramp, from all nodes at zero | at most 2 | 1.0011 | us | tt | 0.78992 | 1.0011 | met on the schematic |
| The V_GS / R current after a 20 and a 100 us VDDA ramp from zero against its value after a 1 us ramp, at -40 C with 1.08 and 1.32 V | at most 5 | 0 | % | tt ramp=2e-05 temp=-40 vdd=1.08 | 0 | 0 | met on the schematic |
| The beta-multiplier current after a 20 and a 100 us VDDA ramp from zero against its value after a 1 us ramp, at -40 C with 1.08 and 1.32 V | at most 5 | 0 | % | tt ramp=2e-05 temp=-40 vdd=1.08 | 0 | 0 | met on the schematic |
| The highest gate of the two start-up devices after those ramps and after the 1 us ramp, at -40 C with 1.08 and 1.32 V: every start-up device has let go | at most 100 | 4.8372 | mV | tt ramp=2e-05 temp=-40 vdd=1.32 | 2.6354 | 4.8372 | met on the schematic |
| THD for 2 uA peak-to-peak photocurrent at 10 MHz, 2.0 pF diode, at 1.08 V and 105 C | at most -36 | -39.895 | dB | slow_cold cpd=2e-12 temp=105 vdd=1.08 vddd=1.08 | -43.094 | -39.895 | met on the schematic |
| The buffer's input pair saturated at 1.08 V and 105 C in the dark: least V_DS - V_DSAT at the flattest code | at least 0 | 0.28988 | V | fast_hot cpd=5.2e-13 temp=105 vdd=1.08 vddd=1.08 | 0.28988 | 0.41801 | met on the schematic |
| The buffer's output PMOS saturated at 1.08 V and 105 C in the dark: least V_DS - V_DSAT at the flattest code | at least 0 | 0.15366 | V | fast_hot cpd=5.2e-13 temp=105 vdd=1.08 vddd=1.08 | 0.15366 | 0.18023 | met on the schematic |
| The equalizer's M3 saturated at 1.08 V and 105 C in the dark: least V_DS - V_DSAT at the flattest code | at least 0 | 0.05673 | V | fast_hot cpd=5.2e-13 temp=105 vdd=1.08 vddd=1.08 | 0.05673 | 0.10483 | met on the schematic |
| The sink and its cascode saturated at 1.08 V and 105 C in the dark: least V_DS - V_DSAT at the flattest code | at least 0 | 0.037629 | V | slow_cold cpd=5.2e-13 temp=105 vdd=1.08 vddd=1.08 | 0.037629 | 0.04135 | met on the schematic |
| Output resistance of the sink and its cascode over R_eq at 1.08 V and 105 C in the dark, from their operating point | at least 20 | 22.013 |  | slow_cold cpd=5.2e-13 temp=105 vdd=1.08 vddd=1.08 | 22.013 | 38.738 | met on the schematic |
| Flatness at the sweep's flattest code at 1.08 V and 105 C, either diode | at most 0.8 | 0.78566 | dB | slow_cold cpd=2e-12 temp=105 vdd=1.08 vddd=1.08 | 0.28876 | 0.78566 | met on the schematic |
| The equalizer's sink and its cascode saturated at 1.08 V and 105 C with 2 uA of average light: least \|V_DS\| - V_DSAT at the flattest dark code | at least 0 | 0.010055 | V | slow_cold cpd=5.2e-13 temp=105 vdd=1.08 vddd=1.08 | 0.010055 | 0.038807 | met on the schematic |
| Flatness at the flattest dark code at 1.08 V and 105 C with 2 uA of average light, either diode | at most 0.8 | 0.7959 | dB | slow_cold cpd=2e-12 temp=105 vdd=1.08 vddd=1.08 | 0.24909 | 0.7959 | met on the schematic |

Figures for each corner and diode from the same run (lna, eq and ceq_bank extracted, the rest
schematic; the model rows from the real-number model with parameters fitted at the corner), written
out of the run's folders:

| Figure | tt, 2.0 pF | tt, 0.52 pF | slow_cold, 2.0 pF | slow_cold, 0.52 pF | fast_hot, 2.0 pF | fast_hot, 0.52 pF |
|---|---|---|---|---|---|---|
| Transimpedance at 10 MHz (dBOhm) | 81.1 | 81.1 | 81.8 | 81.5 | 81.1 | 80.6 |
| -3 dB bandwidth (MHz) | 95 | 187 | 98 | 192 | 95 | 194 |
| Flatness at the calibrated code (dB) | 0.44 | 0.44 | 0.44 | 0.42 | 0.23 | 0.47 |
| Flatness at reset code 16 (dB) | 3.56 | 2.86 | 3.49 | 3.83 | 3.28 | 2.80 |
| Calibrated code | 25 | 3 | 24 | 1 | 29 | 6 |
| Flattest code | 26 | 3 | 25 | 2 | 29 | 6 |
| Calibration time (us) | 5.04 | 5.04 | 5.04 | 5.04 | 5.04 | 5.04 |
| Supply power, calibration idle (mW) | 3.30 | 3.30 | 1.94 | 1.94 | 4.93 | 4.93 |
| N2 headroom to the buffer (V) | 0.450 | 0.450 | 0.595 | 0.595 | 0.303 | 0.303 |
| Margin of M3 (V) | 0.152 | 0.152 | 0.168 | 0.168 | 0.142 | 0.142 |
| Margin of the buffer output device (V) | 0.191 | 0.191 | 0.243 | 0.243 | 0.147 | 0.147 |
| Sink margin with 2 uA of light (V) | 0.045 | 0.045 | 0.038 | 0.038 | 0.053 | 0.053 |
| Flatness with 2 uA of light (dB) | 0.42 | 0.49 | 0.42 | 0.34 | 0.26 | 0.44 |
| One code's tail at the decision (uV) | 1186 | 636 | 1567 | 904 | 1091 | 736 |
| Decision noise, estimate from .noise (uV) | 135 | 124 | 125 | 112 | 159 | 147 |
| Tail / (150 uV + 3 sigma) | 2.14 | 1.22 | 2.98 | 1.86 | 1.74 | 1.25 |
| Off bank plate, least and greatest during calibration (V) | 1.07 to 1.20 | 1.07 to 1.20 | -0.09 to 0.41 | -0.10 to 0.08 | 1.24 to 1.34 | 1.23 to 1.34 |

The rows at 1.08 V and 105 C take the devices and passives of slow_cold and fast_hot to that
supply and temperature, and run no tt case.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Noise, 1 to 80 MHz, 105 C, 2.0 pF (nA) | 25.5 | 25.7 | 26.0 |
| THD, 2.0 pF (dB) | -40.7 | -37.2 | -44.8 |
| THD at 1.08 V and 105 C, 2.0 pF (dB) | - | -39.9 | -43.1 |
| Flatness at the flattest code at 1.08 V and 105 C, 2.0 pF (dB) | - | 0.79 | 0.29 |
| Buffer phase margin (deg) | 73.6 | 64.5 | 76.1 |
| Step source phase margin (deg) | 113.6 | 132.0 | 78.5 |
| Level servo phase margin (deg) | 97.3 | 98.2 | 98.7 |
| Beta-multiplier start-up (us) | 1.14 | 1.26 | 1.00 |
| V_GS/R reference start-up (us) | 1.00 | 0.97 | 0.79 |
| Model against transistors at 10 MHz (dB) | 0.114 | 0.260 | 0.161 |
| Model transimpedance at 10 MHz (dBOhm) | 81.25 | 82.03 | 80.57 |

The equalized response at tt with the 2.0 pF diode, from the receiver run of the same sign-off
(lna, eq and ceq_bank extracted), drawn by tcl/plot_response.tcl as `make demo` draws it:

![Response](doc/response_tt.png)

Transimpedance at 10 MHz and flatness against average light at tt, at the flattest dark code of
each diode, from `make light-plot` on the circuit of commit 89c8528 (the light bench with nine
levels, lna, eq and ceq_bank extracted, dc_restore from its schematic), drawn by tcl/plot_light.tcl:

![Light](doc/light_tt.png)

Recorded outside CI, with lna, eq and ceq_bank extracted. The crossings, mismatch, diode-scan and
decision-yield records were taken before the DC restore cell and the C_eq bank's step up, and were
not run again:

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
- [doc/light_powerup.rst](doc/light_powerup.rst) (`make -j 2 light-powerup` at commit aa3f130):
  power-up at slow_cold under 50 uA of average light with RST_N released 2 to 16 us after the
  ramp. From 8 us on every calibration lands within one code of the flattest code.
- [doc/light_step.rst](doc/light_step.rst) (`make -j 2 light-step` at commit aa3f130): 50 uA of
  average light stepped on and off after a calibration in the dark at tt. N1 and OUT settle in
  2.8 ms, limited by the loop's slew, and the code is held.
- `make light-plot` draws the transimpedance and flatness against average light at tt below.
- [doc/bias_ramps.rst](doc/bias_ramps.rst) (`make bias-ramps RECORD_JOBS=8` at commit e01791b, 80 s
  of wall time and 10 CPU-minutes on 8 cores): the bias cell from its schematic after VDDA ramps of
  10 ns to 100 us, at -40, 27 and 105 C, at 1.08, 1.2 and 1.32 V and at the seven process and
  passive corners of the sign-off corners and crossings. In all 378 runs both currents agree with a
  copy on a 1 us ramp within 0.0001 %, and both start-up gates sit below 6 mV.
- [doc/datasheet.rst](doc/datasheet.rst) (`make datasheet`): written from the sign-off build of
  `bash .ci/run` on a clean clone of commit e39d1b3 (the circuit of 0bc6d4d) and from `make
  model-records` at commit 0bc6d4d, with the model's typical parameters as committed in
  model/rx_params_tt.sv at 89c8528.

## Layout

The input stage, the equalizer and the C_eq bank are drawn, each by one Magic script in layout/
that places the kit's device generators. `make layout` writes their GDS into build/ and `make
pictures` draws them. Areas are the bounding boxes of the GDS that `bash .ci/run` built on a
clean clone of commit 0bc6d4d (doc/datasheet.rst, Layout).

| Block | Area | Picture |
|---|---|---|
| lna | 16,405 um2 | ![lna](doc/layout_lna.png) |
| eq | 21,893 um2 | ![eq](doc/layout_eq.png) |
| ceq_bank | 22,767 um2 | ![ceq_bank](doc/layout_ceq_bank.png) |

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
`make diode-scan`, `make decision-yield`, `make light-powerup`, `make light-step`, `make light-plot`
and `make bias-ramps`. `make model-params` writes the model's typical parameters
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
| IN | analog in | photodiode anode; the cathode is at VDDA. Average light up to 50 uA is taken off IN by the DC restore loop, which leaves about 1 to 2.2 uA and holds its sink while CAL_ON is high; calibration is specified in the dark and under constant light up to 2 uA |
| OUT | analog out | to the ADC and slicer, 2 pF, at about VDDA - 0.6 VREF (0.84 V at 1.2 V) |
| VREF | analog in | 0.6 V reference, sets the calibration step and, as 0.6 VREF, the drop from VDDA to N2 and OUT |
| CLK | in | 20 MHz, 50 % duty |
| RST_N | in | low holds reset and lets the bias filters, the level servo and the DC restore loop settle fast, and its release starts calibration. In the dark, calibration after a supply ramp with RST_N released 2 us later fails at tt with either diode and at slow_cold with the 0.52 pF diode (signoff/pending), and no release time that works in the dark is known. Under 50 uA of average light keep it low for 8 us after VDDA is in range (doc/light_powerup.rst, run at slow_cold). The release may come at any CLK phase, because the sequencer takes it through a two-flop synchronizer |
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
