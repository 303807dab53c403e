Design failures
===============

Each entry is a failure met while building the first cut, with its cause and
the fix. Figures come from schematic runs at tt unless the entry says otherwise.

Equalizer bandwidth lost to the N2 bleed
----------------------------------------

The first equalizer had its PMOS bleed source directly on N2, as the plan
draws it. The overall bandwidth came out at 33 MHz with an ideal buffer. The
bleed's gate-drain capacitance carried N2's swing onto its gate node, whose
only load was the 20 uA reference diode, so the bleed current followed N2 and
roughly halved the load impedance above a few MHz. A 2 pF gate decoupling
capacitor raised the bandwidth to 63 MHz and 9.6 pF to 99 MHz, still with
1.1 dB of droop at 40 MHz. The fix is an NMOS cascode M4 above M3, gate on
VDDA, with the bleed moved to the low-impedance node X between them. That also
keeps M3's drain capacitance out of the Miller path.

Sink output resistance far below 20 R_eq
----------------------------------------

A single long-channel sink (L = 8 um, 0.65 mA) sat only 0.3 V above its
saturation voltage and showed 12.7 kOhm, about 2 R_eq instead of the 20 R_eq
that finding F8 of the review asks for. The sink then sets the zero, and the
large-diode null moved past code 31. The sink is now cascoded (MSK under MSKC,
with a diode bias at VCS), which gives roughly 70 kOhm at tt. That is still
below 20 R_eq, so the F8 rule is open and listed.

R_eq against the bank range
---------------------------

The zero needs C_eq = R_in C_T / R_eq, with R_in near 16.6 kOhm once the
replica's own resistance is counted. With R_eq at 5.9 kOhm and the weak sink
the large-diode null fell beyond code 31. Two corrections in the wrong
direction (R_eq lowered to 4.1 and 3.3 kOhm) moved it further out, because a
smaller R_eq needs a larger C_eq. R_eq is now 4.9 kOhm, which leaves both
diodes inside the bank. The two diodes need about 26 codes between their
nulls, so only about five codes of the 31 are spare.

Step source oscillated
----------------------

The step source's OTA drives MP0 with a 1 pF Miller capacitor. MP0 runs at
2 uA, so the right-half-plane zero gm0 / C_c sat near 6 MHz, below the 24 MHz
loop crossover, and the loop oscillated as soon as STEP switched (FB fell to
0.35 V and the step reached 16 uA). A 50 kOhm rhigh in series with C_c moves
the zero into the left half plane, and the OTA tail was cut from 10 uA to
5 uA. The step is now 2.0 uA and clean.

Operating point of the whole channel
------------------------------------

ngspice could not find the channel's operating point with the calibration
blocks idle, because the held sample capacitors and the preamplifier's
storage capacitors have no DC path when every switch is open. It fell back to
a transient operating point, which took over a minute for each of the 32
codes. The benches now add `.options rshunt=1e12`, which gives every node
1 TOhm to ground. That leaks a held 1 pF sample with a 1 s time constant, far
longer than any trial.

Flatness of the large diode
---------------------------

The flatness at the best code misses the 0.8 dB row with the 2.0 pF diode
(0.94 dB with R_eq at 4.1 kOhm, tt). The response droops about 1 dB between
10 and 40 MHz. Splitting it by stage, the input pole, the input stage and the
equalizer each lose 0.25 to 0.55 dB over that octave pair. Attempts so far:

1. Cascode M4 with the bleed at X (above): bandwidth 33 to 103 MHz, droop
   1.2 to 1.1 dB.
2. R_f raised from 40 to 100 kOhm, since its loading of N1 grows with A2:
   droop 1.14 to 1.08 dB.
3. M3 at L = 0.2 and 0.26 um and twice the width, for lower gds: droop 1.08
   to 1.07 dB.

The row stays listed with its best figure.

Bank too narrow for both diodes
-------------------------------

With the plan's bank (C_min 1.45 pF, r = 1.055, 1.45 to 7.7 pF) the sweep put
the large diode's best code at 29 and the small diode's at 0, at tt. The two
optima lie 29 codes apart, more than the 22 that the ratio of diode
capacitances alone predicts, because the small diode's best code is pulled
down to offset the droop above 10 MHz. Corners move each end by a few codes,
so the plan's range cannot keep the best code off 0 and 31. The bank now uses
C_min = 1.2 pF and r = 1.065 (1.2 to 8.5 pF, a ratio of 7.1), which puts the
two optima near codes 3 and 27. One code is now a 6.5 % step instead of 5.5 %.

Input pole not a single pole
----------------------------

R_in returns to V_B, the gate of the replica diode, which has about 1.6 kOhm
of its own. With only 1 pF on V_B that impedance changes between 1 and
50 MHz, so the input pole is not quite a single pole and no C_eq cancels it.
With an ideal bank the best flatness for the large diode was 0.76 dB.
10 pF on V_B brought it to 0.44 dB.
