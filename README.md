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
      | tune_dac    |    |        d3..d0 (static CMOS pins)
      | IB = Ilsb   |<---+--------------
      | (6.8 + code)|    |
      +--+-------+--+    |
         |ib1    |ib2    |
   vcm  +v-------|-------v+            +-----------------+
   ---->|y  CFA1 |      w|--- w1 ---->|y   CFA2         w|----> out
   nb ->|x       |       |     in --->|x                 |
        |z       |       |            |z                 |
        +|--------------+            +|-----------------+
         na --- C2 (4.39 pF) --- vss   nb --- C1 (3.64 pF) --- vss
```

## Results

RESULTS_TABLE

## Commands

    make typ          # f0, Q, peak gain and THD of the whole filter at 27 C and 3.3 V
    make test         # unit tests, then the whole sign-off (what CI runs)

`make tune CODE=9` prints the frequency response at one DAC code (0 to 15) and `make corners` runs every corner and
the mismatch samples. `make layout lvs pex model datasheet` are not built yet and say so.

The project needs `signoff`, the sign-off command installed on the machine, and ngspice with the IHP SG13G2 kit
under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. Items not met yet are listed, with
their figures and reasons, in `signoff/pending`; CI prints that list. Python 3 with numpy, scipy and pytest runs the
measurement scripts and tests.

## Pins

| Pin | Function |
|---|---|
| vdd, vss | 3.0 to 3.6 V supply, ground |
| in | input, driven from a source whose DC level equals vcm; the input is the x terminal of CFA2 (about Rx) |
| out | output, DC at vcm; rated for 2 pF and 10 kohm to the common-mode level |
| vcm | common-mode reference output (1.16 to 1.21 V); a reference, not a return path |
| d3 to d0 | tuning code, static CMOS levels, d3 is the MSB |

The driving stage returns its signal current through its own supply, never through vcm.

## Design

The filter is the two-CC-CFA voltage-mode biquad of the published CC-CFA paper (BiCMOS Current-Controlled Current
Feedback Amplifier (CC-CFA) and Its Applications, section 6.4), wired for band-pass with the input on Vin3. With a
source resistance Rs in series with x2, Rx2' = Rx2 + Rs and

    Vout/Vin = -alpha s C2 Rx1 / (s^2 C1 C2 Rx1 Rx2' + s C2 Rx2' + alpha^2)
    w0 = alpha / sqrt(C1 C2 Rx1 Rx2'),  Q = alpha sqrt(C1 Rx1 / (C2 Rx2')),  peak gain = alpha Rx1 / Rx2'

Each conveyor's z mirrors have alpha = 3/2, and C1/C2 = 0.83 at C1 C2 = 16 pF^2 sets the first-order Q near 1.30,
below the specification's 1.41 so that the z-mirror excess phase brings it up. The stack budget
(doc/stack_budget.rst) shows how the loop fits 3.0 V at -20 C.

### Changes from the published CC-CFA

| Published (0.35 um BiCMOS, +-1.5 V) | Elltune (SG13G2, one 3.3 V rail) | Why |
|---|---|---|
| Fixed IB, Rx = VT/2IB drifts with temperature | PTAT IB from a delta-Vbe across rppd | Rx then follows a resistor ratio |
| pnp devices in the translinear loop | npn13G2 only; the sink half is a translinear inverter (I2 = (2IB)^2/I1) and pMOS mirrors copy I1 | SG13G2 has no fast pnp |
| One-junction law 2IB sinh(v/VT) | 4IB sinh(v/2VT): Qy carries a mirrored copy of I1, so Qy and Q1 share the x-y voltage | At -20 C the one-junction law misses -36 dBc |
| Off-chip capacitors | cap_cmim | Integrated patch |
| alpha = 1, C1 = 2 C2 | alpha = 3/2, C1/C2 = 0.83 | Gain of 0 to 6 dB with a 1 kohm source, Q after excess phase |
| Split supplies, ground reference | vcm from Vbe plus a PTAT drop | The stacks fit 3.0 V at -20 C only below mid-rail |
| npn collectors across the supply | Every collector on a level built from y (vk1) through an nMOS cascode or follower, the x and z sinks under cascodes | BVceo is near 1.6 V |
| Simple mirrors | Cascoded z-mirror outputs and bias outputs where 3.0 V at -20 C allows | Early terms in alpha and IB |

## Documents

- doc/stack_budget.rst: branch voltages at slow_cold and fast_hot.
- doc/design_review.rst: the review findings, their fixes and the runs that cover them.
- doc/design_failures.rst: failures met during design, with cause and fix.

## Bench CPU time

BENCH_TIMES
