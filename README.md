# Elltune

Elltune is the receive band-pass filter IP of a wearable ultrasound patch chip: an electronically tuned biquad
centred at 5 MHz, on IHP SG13G2. Two identical current-controlled current feedback amplifiers (CC-CFA) with
cap_cmim integrators form the voltage-mode band-pass biquad. A PTAT bias with its own start-up, a 4-bit tuning DAC
and a common-mode reference bias them from one 3.0 to 3.6 V rail. Because each x terminal follows Rx = VT/2IB and
IB is PTAT, f0 follows a resistor ratio and not temperature. Every block is a hand-written SPICE subcircuit on
npn13G2, sg13_hv MOS, rppd and cap_cmim.

```
                 vdd
                  |
      +-----------+------------+
      | ptat_bias (dVbe, rppd) |----- ivcm ----> vcm_ref ---> vcm (pin, y1 only)
      +--+-------+-------+-----+
         |iref   |ia1    |ia2
      +--v----------+    |
      | tune_dac    |    |        d3..d0 (CMOS levels of vdd)
      | IB = Ilsb   |<---+--------------
      | (6.5 + code)|    |
      +--+-------+--+    |
         |ib1    |ib2    |
   vcm  +v-------|-------v+            +-----------------+
   ---->|y  CFA1 |      w|--- w1 ---->|y   CFA2         w|----> out
   nb ->|x       |       |     in --->|x                 |
        |z       |       |            |z                 |
        +|--------------+            +|-----------------+
         na --- C2 (6.28 pF) --- vss   nb --- C1 (3.63 pF) --- vss
```

## Results

Figures from the whole sign-off in a CI-style run (`bash .ci/run` with an empty HOME on a clean clone of commit
a45c096). Both conveyors are the
extracted CC-CFA core (layout/cccfa.py, capacitance extracted by signoff); ptat_bias, tune_dac, vcm_ref, C1 and C2
are simulated from their schematic netlists with estimated wire loads. signoff prints these as "on the schematic"
because those three blocks have no layout, and the model rows as "configured", because the model bench is the
project's own command. Rows that are not met stand in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| centre, f0 at the nominal code | 4.75 to 5.25 MHz | 4.855 (code 5) | | | met |
| gain_typical, peak gain | 0 to 6 dB | 3.88 | | | met |
| gain_design (design gain 3.85 dB) | within 0.1 dB | +0.031 | | | met |
| gain_spread | within 0.9 dB | +0.031 | -0.26 | +0.34 | met |
| f0_lowest (code 0, highest of -20/85 C and 3.0/3.6 V) | at most 3.5 MHz | 2.83 | 2.33 | 3.484 | met |
| f0_highest (code 15, lowest of -20/85 C and 3.0/3.6 V) | at least 7 MHz | 8.49 | 7.026 | 10.41 | met |
| code_step | at most 15% | 14.81 | 14.88 | 14.72 | met |
| code_step_ranges (project, -20/85 C, 3.0/3.6 V) | at most 15% | 14.83 | 14.89 | 14.78 | met |
| q_low, q_high | 1.1985 to 1.6215 | 1.382 to 1.407 | 1.366 to 1.388 | 1.410 to 1.439 | met |
| q_low_mismatch, q_high_mismatch (10 samples) | 1.1985 to 1.6215 | 1.278 to 1.435 | | | met |
| f0_drift (-20/85 C, 3.0/3.6 V) | within 5% | -1.38 to +0.64 | -1.54 to +0.82 | -1.37 to +0.54 | met |
| thd, 20 mVpp at 5 MHz | at most -36 dBc | -33.4 (code 5) | -31.8 (code 8) | -34.6 (code 3) | pending |
| thd_stretch | at most -42 dBc | -33.4 | -31.8 | -34.6 | stretch, missed |
| HD2 and HD3 (printed, no own row) | | -33.5 and -48.5 | -32.0 and -45.9 | -34.7 and -50.9 | |
| noise, 0.5 to 10 MHz | at most 200 uVrms | 163.3 | 139.9 | 191.5 | met |
| supply_current, code 15 | at most 0.5 mA | 0.302 | | | met |
| selectivity | at least 12 dB | 14.4 | 14.6 | 14.8 | met |
| step_settling | at most 2% | 0.08 | 0.07 | 0.09 | met |
| cfa_overshoot | at most 15% | 0.00 | 0.00 | 0.00 | met |
| startup_bias (after 1 ms ramp) | at least 0.1 uA | 2.58 | 1.97 | 3.42 | met |
| startup_settling | at most 50 us | 0 | 0 | 0 | met |
| startup_fast (project, after a 1 us ramp) | at most 50 us | 15.9 | 23.8 | 12.8 | met |
| startup_bias_level (project) | within 5% of the operating point | 0.00 | -0.02 | 0.00 | met |
| startup_output (project) | at most 10 mV | 1.03 | 1.33 | 0.67 | met |
| vcm_isolation (project) | at most 1% | 0.81 | 0.89 | 0.75 | met |
| npn_vce (project) | at most 1.5 V | 1.344 | 1.462 | 1.392 | met |
| offset_stretch (30 samples) | mean and 3 sigma within 15 mV | -14.9 to +16.7 mV (mean and 3 sigma, all 30 samples) | | | stretch, missed |
| f0_lowest_mismatch (project, 10 samples) | at most 3.5 MHz | | | 3.18 to 3.67, 7 outside | pending, out of reach |
| f0_highest_mismatch (project, 10 samples) | at least 7 MHz | | 6.58 to 7.64, 2 outside | | pending, out of reach |
| model_f0, worst of codes 0, nominal and 15 | within 3% | +2.32 | +2.41 | +2.34 | met |
| model_alpha (project) | 1.425 to 1.575 | 1.499 | 1.499 | 1.500 | met |
| model_q (project), worst of codes 0, nominal and 15 | within 5% | +1.72 | +1.30 | +2.65 | met |

The core alone (`signoff run signoff/cccfa.toml`, same CI run) passes drc, lvs and pex, and its x-terminal law
holds within 2.9 to 4.8% of VT/2IB at codes 0 and 15 at every corner. doc/matching.rst gives the spread of 30
mismatch samples, doc/crossings.rst the crossings of the specification's ranges, and doc/stability.rst the smallest
stable z capacitance of the follower (1.41 to 1.54 pF).

The planted start-up fault (`tests/faults/startup_open.patch`) is caught by startup_bias. startup_settling reads 0
because the bias follows the 1 ms ramp, so the project row startup_fast measures how fast the bias starts after a
1 us ramp.

The planted layout fault (`tests/faults/zd_detour.patch`) places the lane of the z-mirror gate line zd beyond the
west edge of the npn array, so its tracks in bands r5 and r6 cross the whole array, and leaves a stub of the line
running round the south of the core on Metal2 and Metal3. The core still passes DRC and LVS, but zd extracts at
53.8 fF instead of 13.4 fF and the lower z-mirror pole lifts Q. q_high catches it at fast_hot, where q_max rises
from 1.439 to 1.685 (CI-style run of commit a45c096). At tt and slow_cold it reads 1.603 and 1.554, inside the
limit, so the catch rests on fast_hot alone.

The Verilog-A model (model/cccfa.va, model/README.rst) keeps the core's class-AB loop with the x law
4 kloop IB sinh(v/2VT), the copy and z-mirror lags and lags on y and x. The model bench (benches/model.py) measures
one extracted conveyor in place of CFA2 at codes 0, nominal and 15, with the swing limits of z, w and the x
halves, takes the copy lag committed in model/cccfa_model.spice, writes the parameters into its run folder and
compares the model filter, which benches/model_filter.py derives from spice/elltune.spice, with the transistor
filter. `make model` fits the copy lag to the transistor filter's HD2 at 20 mVpp. The planted model fault (`tests/faults/model_fault.patch`)
leaves one of the three pMOS z-mirror output units out of the schematic and the drawing. The core still passes DRC
and LVS, alpha falls to 1.248, and model_alpha catches it at every corner (same CI run).

## Commands

    make typ          # f0, Q, peak gain, THD, HD2 and HD3 of the whole filter at 27 C and 3.3 V
    make test         # unit tests, then the whole sign-off (what CI runs)

`make typ` runs the thd bench alone: it finds the code nearest 5 MHz by bisection, takes that code's AC response
and one THD transient, and says beside each figure which limit of the specification it meets. `make tune CODE=9`
prints the frequency response at one DAC code (0 to 15) and `make corners` runs every corner and the mismatch
samples. `make lags` measures how late the copy of I1 and the two halves of z are at 5 MHz, on the schematic
conveyor loaded with the extracted core's node capacitances (doc/distortion.rst). `make stability` finds the smallest z capacitance for which one CC-CFA wired as a follower is
stable, at tt, slow_cold and fast_hot (doc/stability.rst). `make matching` records the spread of 30 mismatch
samples at tt (doc/matching.rst). `make crossings` runs each block's shortest bench once at the crossings of the
specification's ranges (doc/crossings.rst). These three are longer sweeps outside `make test`, and their
configuration for the crossings lies in sweeps/ so that CI does not run it as a sign-off. `make model` runs the model bench at tt and
then the Verilog-A model filter over the 16 codes, -20 to 85 C and 3.0 to 3.6 V, with transistor spot checks and
the long spectra (doc/model_records.rst). `make datasheet` draws the core picture again, then writes doc/datasheet.rst and its
figures doc/datasheet_*.png from the spec folder of a whole sign-off run (SIGNOFF_SPEC, by default
build/signoff/elltune/spec), the model records and the pending list. It needs matplotlib.

`make layout` draws the CC-CFA core into build/gds/cccfa.gds. `make rules` then measures two groups of the kit's
rules on it again with the project's own script (layout/rules.py), and `make test` runs it before the sign-off.
LU.b (SG13G2 layout rules, section 7.2) requires every part of an N+ active area outside NWell to lie within 20 um
of a substrate tie, which is P+ active outside NWell. As in the kit's DRC deck, P+ active is Activ under pSD, and
Activ under nSD.block does not count as N+. The wide-metal rules (sections 5.16, 5.17 and 5.25) set a larger space
beside a wide line wherever the two run in parallel for longer than the given length.

| Rule | Layer | Space | Beside a line wider than | Parallel run above |
|---|---|---|---|---|
| M1.e | Metal1 | 0.22 um | 0.3 um | 1 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.24 um | 0.39 um | 1 um |
| M1.f to M5.f | Metal1 to Metal5 | 0.6 um | 10 um | 10 um |
| TM2.bR | TopMetal2 outside IND | 5 um | 5 um | 50 um |

The script prints each violation with its location and exits non-zero on a violation. It also fails when the file
cannot be read, when it finds no single top cell, or when Activ, pSD or Metal1 is empty. The layer numbers are read
from the kit's layer table under `PDK_ROOT`. `make rules` runs the script with `$PYTHON_EXE`, which has the klayout
module, or with python3 if PYTHON_EXE is unset. To check another layout, run `$PYTHON_EXE layout/rules.py FILE.gds`.

The project needs `signoff`, the sign-off command installed on the machine, and ngspice with the IHP SG13G2 kit
under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. Items not met yet are listed, with
their figures and reasons, in `signoff/pending`; CI prints that list. Python 3 with numpy, scipy and pytest runs the
measurement scripts and tests, OpenVAF compiles the model, and matplotlib draws the plots of `make model` and
`make datasheet`.

## Pins

| Pin | Function |
|---|---|
| vdd, vss | 3.0 to 3.6 V supply, ground |
| in | input, driven from a source whose DC level equals vcm and follows it while vdd ramps (see out); the input is the x terminal of CFA2 (about Rx) |
| out | output, DC at vcm; rated for 2 pF and 10 kohm to the common-mode level. While vdd ramps, the load's return and the source's DC level must follow vcm. With the load's return already at the common-mode level, a 1 us supply ramp drives an npn13G2 past its breakdown. |
| vcm | common-mode reference output (1.20 to 1.26 V); a reference, not a return path |
| d3 to d0 | tuning code, static CMOS levels of vdd (0 V and vdd), d3 is the MSB |

The driving stage returns its signal current through its own supply, never through vcm.

## Design

The filter is the two-CC-CFA voltage-mode biquad of the published CC-CFA paper (BiCMOS Current-Controlled Current
Feedback Amplifier (CC-CFA) and Its Applications, section 6.4), wired for band-pass with the input on Vin3. With a
source resistance Rs in series with x2, Rx2' = Rx2 + Rs and

    Vout/Vin = -alpha s C2 Rx1 / (s^2 C1 C2 Rx1 Rx2' + s C2 Rx2' + alpha^2)
    w0 = alpha / sqrt(C1 C2 Rx1 Rx2'),  Q = alpha sqrt(C1 Rx1 / (C2 Rx2')),  peak gain = alpha Rx1 / Rx2'

Each conveyor's z mirrors have alpha = 3/2, and C1/C2 = 0.58 at C1 C2 = 22.8 pF^2 sets the first-order Q near 1.08.
The excess phase of the drawn core's z path lifts it to 1.41 at tt and the nominal code on the extracted core. The
stack budget (doc/stack_budget.rst) shows how the loop fits 3.0 V at -20 C.

### Changes from the published CC-CFA

| Published (0.35 um BiCMOS, +-1.5 V) | Elltune (SG13G2, one 3.3 V rail) | Why |
|---|---|---|
| Fixed IB, Rx = VT/2IB drifts with temperature | PTAT IB from a delta-Vbe across rppd | Rx then follows a resistor ratio |
| pnp devices in the translinear loop | npn13G2 only; the sink half is a translinear inverter (I2 = (2IB)^2/I1) and pMOS mirrors copy I1 | SG13G2 has no fast pnp |
| One-junction law 2IB sinh(v/VT) | 4IB sinh(v/2VT): Qy carries a mirrored copy of I1, so Qy and Q1 share the x-y voltage | At -20 C the one-junction law misses -36 dBc |
| Off-chip capacitors | cap_cmim | Integrated patch |
| alpha = 1, C1 = 2 C2 | alpha = 3/2, C1/C2 = 0.58 | Gain of 0 to 6 dB with a 1 kohm source, Q after excess phase |
| Split supplies, ground reference | vcm from Vbe plus a PTAT drop | The stacks fit 3.0 V at -20 C only below mid-rail |
| npn collectors across the supply | Every collector on a level built from y (vk1) through an nMOS cascode or follower, the x and z sinks under cascodes | BVceo is near 1.6 V |
| Simple mirrors | Cascoded z-mirror outputs and bias outputs where 3.0 V at -20 C allows | Early terms in alpha and IB |

## Documents

- doc/stack_budget.rst: branch voltages at slow_cold and fast_hot.
- doc/design_review.rst: the review findings, their fixes and the runs that cover them.
- doc/design_failures.rst: failures met during design, with cause and fix.
- doc/stability.rst: the smallest z capacitance of the CC-CFA follower at each corner.
- doc/crossings.rst: each block's shortest bench at the crossings of the specification's ranges.
- doc/matching.rst: the spread of the conveyor and filter figures over 30 mismatch samples.
- doc/noise.rst: the output noise and its largest sources.
- doc/distortion.rst: HD2 and HD3 at each corner, and the lags of the I1 copy and the z halves behind them.
- model/README.rst: the Verilog-A CC-CFA model, its equations and how the model bench sets its parameters.
- doc/model_records.rst: the model filter's code-by-temperature grid and long spectra, with transistor spot checks.
- doc/datasheet.rst: the datasheet, generated by `make datasheet`.

## Bench CPU time

Time of each bench run in the CI-style run of commit a45c096, from the times its deck and log were written (the
model bench from its command log). Up to eight single-threaded ngspice runs shared the 8 cores and nothing else
ran beside them. Every whole-filter bench simulates the extracted core. The whole run took 27.6 minutes of wall
time, of which the spec check took 21.9 (1314 s) and the three planted faults 4.9 (293 s). It ended SIGNOFF OPEN,
with every failing item in the pending list, the three faults caught and 350 unit tests passed. The codes bench
runs at each corner's four temperature and supply ends as well, because the locked f0_lowest and f0_highest rows
hold over them. `make typ` took 4 min 46 s on a fresh clone of commit a45c096, with one ngspice run on one core
beside a `make datasheet` and a unit test run for part of it, and `make tune CODE=9` ran on the same clone in 13 s.

| Bench | Median seconds a run | Runs in CI |
|---|---|---|
| codes | 165 | 3 corners, their 12 temperature and supply ends and 10 mismatch samples, and 3 more for the planted layout fault (median 137) |
| drift | 57 | 12 |
| thd | 323 | 3 |
| tran | 263 | 3 |
| step | 151 | 3 |
| cfa_step | 63 | 3 |
| noise | 43 | 3 |
| supply | 46 | 1 |
| offset | 9 | 30 |
| startup | 76 | 3, and 3 more for the planted start-up fault (median 65) |
| soa | 170 | 3 |
| startup_fast | 87 | 3 |
| edge | 17 | 20 (10 mismatch samples at fast_hot and at slow_cold) |
| model | 132 | 3, and 3 more for the planted model fault (median 156) |

The transient benches start from the operating point, with their tones and steps near t = 0, and force 2 ns steps
only in the window that they measure. The 1 ms supply ramps of startup and soa take 500 ns steps, under 2 mV of
supply each, and the 1 us ramp of soa 10 ns steps.
thd, tran, step and noise find the code nearest 5 MHz by bisection over the codes (benches/nearest.inc), and the
two f0 mismatch rows run edge, which simulates codes 0 and 15 only. The planted layout fault reruns codes at the
three corners, and the planted model fault reruns the model bench. The sign-off runs ngspice with noopiter, so every operating point starts from gmin stepping (Design
failures, section "Operating point of the mismatch samples on the extracted core").
