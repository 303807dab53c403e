# atazero-receiver

atazero-receiver is a hard IP block for an automotive microcontroller on IHP SG13G2. It is the
receiver channel for 650 nm plastic-optical-fibre links: a PIN photodiode's current goes in, and a
voltage for the on-chip ADC and slicer comes out at about 80 dBOhm and 80 MHz into 2 pF. A
high-impedance input stage integrates the photocurrent on the diode's capacitance, and an
equalizer puts a zero on that pole. Because the pole moves with process and with the diode fitted,
the zero's capacitor is a 5-bit bank, and the block finds its code by itself after reset.

```
            VDDA                                        CLK RST_N CAL_EN CODE_IN
             |  photodiode                                 |
   step ->---+---- IN ---[lna]--- N1 ---[eq]--- N2 ---[buffer]--- OUT ---+--- ADC 2 pF
   source    |     R_in   M1/M2       M3/M4  R_f          class AB        |
             |            cascode     R_eq || C_eq || sink                |
             |                          |                         [sampler] 8 x 1 pF
             |                     [ceq_bank] <-- T[30:0] --+       [preamp] auto-zeroed
             |                                              |       [latch]  StrongARM
           [bias] beta multiplier, start-up        [cal_seq] <---- COMP
```

## Results

The sign-off table below is `spec/table.md` from `signoff run signoff/receiver.toml`, run by
`bash .ci/run` on a clean clone of commit f0a0f30 (26 minutes on 8 cores). It gives the worst figure
of each row over the three corners, both diodes and, where a row asks, 10 mismatch samples. Every
figure comes from the schematic: no block is drawn yet, so none comes from an extracted layout.
The verdict is SIGNOFF OPEN, because every row that fails is on [signoff/pending](signoff/pending)
(THD at slow_cold, code error at fast_hot, and the model, logic-bench and flow rows that are not
built yet).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Mid-band transimpedance at 10 MHz, 2.0 pF diode, calibrated code | at least 79 | 81.1 | dBOhm | fast_hot cpd=2e-12 | 81.1 | 82.59 | met on the schematic |
| -3 dB bandwidth after calibration, 2.0 pF diode | at least 80 | 121.49 | MHz | slow_cold cpd=2e-12 | 121.49 | 131.93 | met on the schematic |
| Largest deviation from the 10 MHz gain, 200 kHz to 40 MHz, at the calibrated code, either diode | at most 0.8 | 0.54119 | dB | fast_hot cpd=5.2e-13 | 0.25163 | 0.54119 | met on the schematic |
| The same deviation at the code that reset leaves, printed only | no limit | 2.5353 | dB | tt cpd=5.2e-13 | 2.4954 | 3.7371 | measured on the schematic (stretch) |
| Flatness at the best of all 32 codes, under mismatch, either diode | at most 0.8 | 0.33314 | dB | tt cpd=5.2e-13 sample 7 | 0.24272 | 0.33314 | met on the schematic |
| Calibration done after reset release, 20 MHz clock, whole circuit on transistors | at most 6 | 4.9021 | us | tt cpd=5.2e-13 | 4.9021 | 4.9021 | met on the schematic |
| Input-referred noise, 1 to 80 MHz, 105 C, 2.0 pF diode, no photocurrent, code held at the best of 32 (.noise) | at most 40 | 29.137 | nA | fast_hot cpd=2e-12 temp=105 | 26.818 | 29.137 | met on the schematic |
| Stretch: input-referred noise, 1 to 80 MHz, 105 C | at most 25 | 29.137 | nA | fast_hot cpd=2e-12 temp=105 | 26.818 | 29.137 | missed on the schematic (stretch) |
| THD for 2 uA peak-to-peak photocurrent at 10 MHz, 2.0 pF diode | at most -36 | -32.359 | dB | slow_cold cpd=2e-12 | -41.881 | -32.359 | missed on the schematic |
| Stretch: THD for 2 uA peak-to-peak at 10 MHz | at most -42 | -32.359 | dB | slow_cold cpd=2e-12 | -41.881 | -32.359 | missed on the schematic (stretch) |
| Supply power with calibration idle, from a transient | at most 6.2 | 3.4816 | mW | tt cpd=2e-12 | 3.4816 | 3.4816 | met on the schematic |
| The sweep finds the best code, and the comparator decides correctly two codes below and two codes above it | at least 1 | 1 |  | tt cpd=5.2e-13 | 1 | 1 | met on the schematic |
| Distance of the calibrated code from the best code of a 32-code sweep, either diode | at most 1 | 2 | LSB | fast_hot cpd=5.2e-13 | 0 | 2 | missed on the schematic |
| Input-referred offset of the sampler, preamplifier and latch after auto-zero, under mismatch | at most 150 | 120 | uV | tt sample 3 | 0 | 120 | met on the schematic |
| Phase margin of the unity-gain buffer loop with the 2 pF ADC load | at least 50 | 62.53 | deg | slow_cold | 62.53 | 74.513 | met on the schematic |
| Beta-multiplier current within 5 % of its final value after the supply ramp, from all nodes at zero | at most 2 | 1.265 | us | slow_cold | 1.0005 | 1.265 | met on the schematic |
| Mid-band transimpedance of the real-number model against the transistors at the same corner | at most 0.5 |  | dB |  |  |  | not measured |
| Failures of the self-checking sequencer bench around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations after detailed routing in the kit's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |

Figures for each diode at the typical corner (tt, 1.2 V, 27 C), schematic, each from
`signoff sim signoff/receiver.toml BENCH --corner tt` on the same sources (the receiver figures for
the 2.0 pF diode from `make demo`):

| Row | Limit | 2.0 pF diode | 0.52 pF diode | Bench |
|---|---|---|---|---|
| Transimpedance at 10 MHz | at least 79 dBOhm | 82.1 dBOhm | 81.8 dBOhm | receiver |
| -3 dB bandwidth | at least 80 MHz | 132 MHz | 207 MHz | receiver |
| Flatness, 200 kHz to 40 MHz, calibrated code | at most 0.8 dB | 0.25 dB | 0.33 dB | receiver |
| Flatness at reset code 16 (printed only) | | 3.59 dB | 2.54 dB | receiver |
| Calibrated code, best of 32 | within 1 LSB | 27, 27 | 3, 2 | receiver |
| Calibration time from reset release, 20 MHz | at most 6 us | 4.90 us | 4.90 us | receiver |
| Supply power, calibration idle | at most 6.2 mW | 3.48 mW | 3.48 mW | receiver |
| Decisions two codes either side of the best | 1 | 1 | 1 | decide |
| Flatness at the best code, worst of 10 mismatch samples | at most 0.8 dB | 0.33 dB | 0.33 dB | sweep |
| Input-referred noise, 1 to 80 MHz, 105 C (.noise) | at most 40 nA | 28.0 nA | | noise |
| THD, 1 uA plus 1 uA peak at 10 MHz | at most -36 dB | -39.5 dB | | thd |
| Buffer phase margin, 2 pF | at least 50 deg | 71.5 deg | | buffer_loop |
| Bias start-up from a supply ramp | at most 2 us | 1.14 us | | bias_startup |
| Comparator offset after auto-zero, worst of 10 mismatch samples | at most 150 uV | 120 uV | | comparator |

At the extreme corners, schematic, from the same benches with `--corner slow_cold,fast_hot`:

| Row | slow_cold, 2.0 pF | slow_cold, 0.52 pF | fast_hot, 2.0 pF | fast_hot, 0.52 pF |
|---|---|---|---|---|
| Transimpedance at 10 MHz | 82.6 dBOhm | 82.6 dBOhm | 81.1 dBOhm | 80.8 dBOhm |
| -3 dB bandwidth | 121 MHz | 190 MHz | 131 MHz | 220 MHz |
| Flatness, calibrated code | 0.39 dB | 0.27 dB | 0.36 dB | 0.54 dB |
| Calibrated code, best of 32 | 25, 25 | 2, 1 | 30, 29 | 7, 5 (missed) |
| Input-referred noise, 105 C | 26.8 nA | | 29.1 nA | |
| THD | -32.4 dB (missed) | | -41.9 dB | |
| Buffer phase margin | 62.5 deg | | 74.5 deg | |
| Bias start-up | 1.27 us | | 1.00 us | |
| Comparator offset, no mismatch | 40 uV | | 120 uV | |

The equalized response of a calibration run at tt, drawn by `make demo`:

![Response](doc/response_tt.png)

## Using it

Two commands set up and run everything on a fresh machine with the tools below installed. Each
installs the Debian packages it needs first (`.ci/install`).

```
make demo        # calibrate at tt with the 2.0 pF diode, print the code and figures, draw doc/response_tt.png
bash .ci/run     # then `make test`: builds from source, unit tests, signoff run on signoff/receiver.toml
```

`make test` netlists the xschem cells, builds the sequencer for co-simulation, runs the Icarus
testbench of the sequencer, the d_cosim smoke test and the Tcl measurement tests, and then
`signoff run signoff/receiver.toml`. On 8 cores it took 26 minutes.

`make reltol-check` repeats the decide bench at reltol 1e-5. It is recorded outside CI, and its
result is in doc/design_review.rst (F9).

The project needs the `signoff` command, the machine's tested sign-off tool. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list. The other tools are ngspice 45 with XSPICE d_cosim, Icarus Verilog 13,
xschem with the IHP SG13G2 kit under `PDK_ROOT`, tclsh 8.6 and gnuplot.

## Ports

| Port | Direction | Function |
|---|---|---|
| IN | analog in | photodiode anode; the cathode is at VDDA |
| OUT | analog out | to the ADC and slicer, 2 pF, about 1.0 V |
| VREF | analog in | 0.6 V reference, sets the calibration step only |
| CLK | in | 20 MHz, 50 % duty |
| RST_N | in | low holds reset, release starts calibration; keep it low until 2 us after VDDA is in range |
| CAL_EN | in | 1 calibrates after reset, 0 takes the code from CODE_IN |
| CODE_IN[4:0] | in | code in pin mode |
| CODE[4:0], CAL_DONE | out | code in use, and high once it is final |
| VDDA, VSSA, VDDD, VSSD | supply | 1.2 V analog and logic |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one block a schematic (ceq_bank.sch is written by ceq_bank.tcl) |
| spice/ | rx_channel, the analog level, and the d_cosim wrapper of the sequencer |
| rtl/ | the calibration sequencer in SystemVerilog |
| bench/ | ngspice decks and Tcl benches that `signoff` runs |
| tcl/ | measurement procedures with their tests, and the response plot |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes, the design review and the failures met |
| tests/ | the sequencer's testbench, the co-simulation smoke test, test inputs and planted faults |
