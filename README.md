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

Schematic figures at the typical corner (tt, 1.2 V, 27 C), each from
`signoff sim signoff/receiver.toml BENCH --corner tt` on the committed sources (the receiver figures
for the 2.0 pF diode from `make demo`). No block is drawn yet, so no figure comes from an extracted
layout. The full sign-off over the three corners runs in CI, and everything that it does not meet
is listed in [signoff/pending](signoff/pending).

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

At the extreme corners (same benches with `--corner slow_cold` and `--corner fast_hot`, schematic):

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
`signoff run signoff/receiver.toml`. On 8 cores it took CI_MINUTES minutes.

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
