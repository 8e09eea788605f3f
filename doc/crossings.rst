Crossings of the specification's ranges
=======================================

The locked corners pair the slow process with -20 C and 3.0 V, and the fast process with 85 C and 3.6 V, with
resistors, capacitors and npn13G2 all at the same extreme. The specification's ranges also allow the pairings in
between, such as a fast process at the low supply, or fast passives with slow transistors. Before the corners are
closed, the shortest bench of each block is run once at those crossings. This run is not part of ``make test``.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd and cap_cmim
     - npn13G2
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
     - typical
   * - slow_cold
     - ss
     - 3.0 V
     - -20 C
     - wcs
     - wcs
   * - fast_hot_low_supply
     - ff
     - 3.0 V
     - 85 C
     - bcs
     - bcs
   * - slow_cold_fast_passives
     - ss
     - 3.0 V
     - -20 C
     - bcs
     - wcs
   * - fast_hot_slow_passives
     - ff
     - 3.6 V
     - 85 C
     - wcs
     - bcs
   * - fast_hot_slow_passives_low_supply
     - ff
     - 3.0 V
     - 85 C
     - wcs
     - bcs
   * - slow_hot_low_supply
     - ss
     - 3.0 V
     - 85 C
     - wcs
     - wcs

slow_cold is the locked corner of the same name. It is run again so that every crossing can be read against it.

Running
-------

You start the run with ``make crossings``. It draws the CC-CFA core, then runs ``signoff run sweeps/crossings.toml
-j 4`` and copies its output to ``build/crossings.log``. The configuration has its own corners and does not include
the locked limits. Its rows repeat the limits of the specification and the project rows of the sign-off with the
same numbers, and only offset_systematic (below) holds a different figure. The figures of each corner are in ``build/signoff/crossings/spec/values.csv``.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Rows
   * - cccfa
     - rx
     - rx_code0, rx_code15
   * - ptat_bias, tune_dac
     - codes
     - f0_lowest, f0_highest, code_step, q_low, q_high, centre, gain_typical, gain_design, gain_spread,
       vcm_isolation
   * - ptat_bias, tune_dac
     - startup_fast
     - startup_fast
   * - vcm_ref
     - offset
     - offset_systematic (stretch)
   * - vcm_ref
     - startup
     - startup_bias, startup_settling, startup_bias_level, startup_output
   * - whole filter
     - soa
     - npn_vce

The rx bench holds one extracted CC-CFA. Every other bench holds the whole filter, with the extracted core placed
twice and ptat_bias, tune_dac and vcm_ref simulated from their schematics with estimated wire loads. No mismatch
sample is run. The specification's offset row takes the mean and 3 sigma of 30 mismatch samples, so
offset_systematic holds only the offset without mismatch to the same 15 mV, and it is a stretch row like the
specification's.

Results
-------

The figures below come from one run of ``make crossings`` on commit e7025eb, on the extracted core
(all six corners, 36 bench runs, about 14 minutes of wall time beside other runs). "--" marks a row that holds
at tt only, or a run that gave no figure.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot_low_supply
     - slow_cold_fast_passives
     - fast_hot_slow_passives
     - fast_hot_slow_passives_low_supply
   * - rx_code0 (%)
     - -15 to 15
     - 3.17
     - 2.87
     - 3.60
     - 2.91
     - 3.57
     - 3.58
   * - rx_code15 (%)
     - -15 to 15
     - 3.74
     - 4.80
     - 4.00
     - 3.77
     - 4.14
     - 4.15
   * - f0_lowest, code 0 (MHz)
     - at most 3.5
     - 2.809
     - 2.322
     - 3.437
     - 3.439
     - 2.324
     - 2.320
   * - f0_highest, code 15 (MHz)
     - at least 7
     - 8.517
     - 7.084
     - 10.299
     - 10.334
     - 7.072
     - 7.061
   * - code_step (%)
     - at most 15
     - 14.59
     - 14.66
     - 14.52
     - 14.55
     - 14.60
     - 14.62
   * - q_low, least Q
     - at least 1.1985
     - 1.379
     - 1.364
     - 1.414
     - 1.441
     - 1.339
     - 1.342
   * - q_high, greatest Q
     - at most 1.6215
     - 1.403
     - 1.385
     - 1.437
     - 1.477
     - 1.356
     - 1.356
   * - centre, f0 at the nominal code (MHz)
     - 4.75 to 5.25
     - 4.821
     - --
     - --
     - --
     - --
     - --
   * - gain_typical (dB)
     - 0 to 6
     - 3.86
     - --
     - --
     - --
     - --
     - --
   * - gain_design (dB)
     - -0.1 to 0.1
     - 0.012
     - --
     - --
     - --
     - --
     - --
   * - gain_spread (dB)
     - -0.9 to 0.9
     - 0.01
     - -0.27
     - 0.31
     - 0.55
     - -0.45
     - -0.45
   * - vcm_isolation (%)
     - at most 1
     - 0.812
     - 0.870
     - 0.750
     - 0.997
     - 0.655
     - 0.657
   * - startup_fast (us)
     - at most 50
     - 16.0
     - 24.1
     - 23.9
     - 20.6
     - 15.8
     - 26.7
   * - offset_systematic (mV, stretch)
     - -15 to 15
     - 0.43
     - 0.86
     - -0.24
     - 0.93
     - -0.24
     - -0.37
   * - startup_bias (uA)
     - at least 0.1
     - 2.572
     - 1.966
     - 3.401
     - 2.402
     - 2.790
     - 2.784
   * - startup_settling (us)
     - at most 50
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - startup_bias_level (%)
     - -5 to 5
     - -0.000
     - -0.019
     - 0.000
     - -0.029
     - 0.000
     - -0.000
   * - startup_output (mV)
     - at most 10
     - 1.02
     - 1.32
     - 0.50
     - 1.60
     - 0.27
     - 0.15
   * - npn_vce (V)
     - at most 1.5
     - 1.344
     - 1.463
     - 1.401
     - -- (1.462 in the fast ramp)
     - 1.384
     - 1.366

Every figure meets its limit. The soa bench gave no figure at slow_cold_fast_passives: its 1 ms ramp stopped at
0.64 ms with "Timestep too small" in an npn13G2 of CFA2, where IB arrives and the conveyors snap on. Its 1 us ramp,
which runs first, finished, and reached 1.462 V on Q1 of CFA1 against 1.5. The startup bench, whose 1 ms ramp is
the same, finished at that corner. Design failures, "Operating point of the mismatch samples,
cause found", gives how this event depends on the PTAT feed resistor without following its value in order. The
case stands in the pending list. Every operating point converged without a transient fallback.

The run ends with ``SIGNOFF FAIL`` because the configuration is of kind analog, which requires every simulated
block to be drawn, so each row of a whole-filter bench fails with "ptat_bias, tune_dac, vcm_ref has no layout
yet". signoff then judges the same figures with those three blocks on their schematics, and those are the figures
above.

The tuning range follows the passives, not the transistors. Corners with the same rppd and cap_cmim corner give f0
at codes 0 and 15 within 0.3% of each other, whatever the MOS and npn13G2 corner, the supply and the temperature.
This is the intended effect of the PTAT bias, which makes Rx follow a resistor ratio.

Three figures lie close to their limits. f0 at code 0 is 3.44 MHz against 3.5 MHz at both corners with fast
passives. f0 at code 15 is 7.06 to 7.08 MHz against 7.0 MHz at the three corners with slow passives. vcm_isolation
is 0.997% against 1% at slow_cold_fast_passives.

This run is the first on the core whose dummy npn13G2 hold their collectors on a net of their own. With the
collectors on the nad line instead (run of commit 7e776f3), the 1 us ramp at slow_cold_fast_passives reached
1.611 V on Q3 of CFA1 (Design failures, "Shorted dummies under self-heating").

An earlier run (commit a326acb) missed npn_vce at slow_cold (1.513 V) and slow_cold_fast_passives (1.511 V) on Q1
of CFA1 during the 1 us ramp, while IB was still off. The vk1 PTAT drop was shortened for it (Design failures,
"Collector-emitter voltage before the bias arrives").

What was not run
----------------

- Mismatch. No row takes samples, so the offset figures have no 3 sigma part and the mismatch rows of the sign-off
  were not repeated at any crossing.
- The other benches (drift, thd, noise, supply, tran, step, cfa_step, stability, tune, stack, match and edge).
- Other crossings that the ranges allow, such as the slow process at 3.6 V or 85 C, the fast process at -20 C, and
  the sf and fs MOS corners.
- The rx bench sinks the tt DAC currents (0.76 and 2.42 uA) at every corner, so it checks the Rx law at those
  currents rather than at each corner's own DAC output.
- startup_settling reads 0 at every corner because the bias follows the 1 ms ramp. The 1 us ramp of startup_fast is
  the bench that shows how fast the bias starts.


Tuning window over the temperature and supply ranges
----------------------------------------------------

The locked f0_lowest and f0_highest rows hold at each corner's process over -20 to 85 C and 3.0 to 3.6 V, so the
crossings gained slow_hot_low_supply, the slow process with slow passives and npn13G2 at 85 C and 3.0 V, where f0
at code 15 is lowest. There the codes bench gave 6.954 MHz at code 15 against 7 on commit e5ab0a1
(``signoff sim sweeps/crossings.toml codes --corner slow_hot_low_supply``). The design of commit a45c096 (offset
6.5 Ilsb, DAC outputs 0.8% up, C1 and C2 0.7% down; Design failures, "Tuning window over temperature") gave at
all seven corners (``signoff sim sweeps/crossings.toml codes --samples 0`` on a clean clone of commit a45c096,
extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 at code 0 (MHz)
     - f0 at code 15 (MHz)
     - code_step (%)
     - Q, least to greatest
   * - tt
     - 2.811
     - 8.606
     - 14.81
     - 1.382 to 1.407
   * - slow_cold
     - 2.324
     - 7.157
     - 14.88
     - 1.366 to 1.388
   * - fast_hot_low_supply
     - 3.440
     - 10.406
     - 14.74
     - 1.418 to 1.441
   * - slow_cold_fast_passives
     - 3.441
     - 10.440
     - 14.78
     - 1.445 to 1.481
   * - fast_hot_slow_passives
     - 2.326
     - 7.146
     - 14.83
     - 1.341 to 1.359
   * - fast_hot_slow_passives_low_supply
     - 2.322
     - 7.135
     - 14.84
     - 1.344 to 1.359
   * - slow_hot_low_supply
     - 2.289
     - 7.026
     - 14.89
     - 1.360 to 1.382

Every row of the codes bench was met at the seven corners, gain_spread at most 0.57 dB and vcm_isolation at most
0.997% (slow_cold_fast_passives). The other benches of the crossings were not run again for this design.
