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

slow_cold is the locked corner of the same name. It is run again so that every crossing can be read against it.

Running
-------

You start the run with ``make crossings``. It draws the CC-CFA core, then runs ``signoff run sweeps/crossings.toml
-j 2`` and copies its output to ``build/crossings.log``. The configuration has its own corners and does not include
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

The figures below come from one run of ``make crossings`` on commit a326acb, on the extracted core (all six
corners, 36 bench runs, 80 minutes of wall time with two ngspice runs at a time). A value marked "missed" is
outside its limit.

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
     - 3.14
     - 2.84
     - 3.56
     - 2.88
     - 3.53
     - 3.54
   * - rx_code15 (%)
     - -15 to 15
     - 3.70
     - 4.77
     - 3.96
     - 3.74
     - 4.10
     - 4.11
   * - f0_lowest, code 0 (MHz)
     - at most 3.5
     - 2.810
     - 2.323
     - 3.441
     - 3.441
     - 2.324
     - 2.323
   * - f0_highest, code 15 (MHz)
     - at least 7.0
     - 8.520
     - 7.087
     - 10.313
     - 10.340
     - 7.073
     - 7.071
   * - code_step (%)
     - at most 15
     - 14.58
     - 14.65
     - 14.52
     - 14.55
     - 14.60
     - 14.62
   * - q_low, least Q
     - at least 1.1985
     - 1.376
     - 1.361
     - 1.408
     - 1.437
     - 1.335
     - 1.336
   * - q_high, greatest Q
     - at most 1.6215
     - 1.400
     - 1.382
     - 1.433
     - 1.473
     - 1.353
     - 1.352
   * - Nominal code
     -
     - 5
     - 8
     - 3
     - 3
     - 8
     - 8
   * - centre, f0 at the nominal code (MHz)
     - 4.75 to 5.25, tt only
     - 4.822
     - 4.967
     - 4.925
     - 4.928
     - 4.956
     - 4.957
   * - gain_typical (dB)
     - 0 to 6, tt only
     - 3.85
     -
     -
     -
     -
     -
   * - gain_design (dB)
     - -0.1 to 0.1, tt only
     - -0.005
     -
     -
     -
     -
     -
   * - gain_spread (dB)
     - -0.9 to 0.9
     - -0.005
     - -0.291
     - 0.280
     - 0.529
     - -0.474
     - -0.475
   * - vcm_isolation (%)
     - at most 1
     - 0.807
     - 0.866
     - 0.745
     - 0.992
     - 0.649
     - 0.652
   * - startup_fast (us)
     - at most 50
     - 16.0
     - 24.1
     - 24.2
     - 20.7
     - 15.8
     - 26.8
   * - offset_systematic (mV, stretch)
     - -15 to 15
     - 0.49
     - 0.89
     - -0.21
     - 0.97
     - -0.18
     - -0.34
   * - startup_bias (uA)
     - at least 0.1
     - 2.572
     - 1.967
     - 3.402
     - 2.403
     - 2.791
     - 2.785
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
     - 0.000
     - -0.019
     - 0.000
     - -0.031
     - 0.000
     - 0.000
   * - startup_output (mV)
     - at most 10
     - 1.07
     - 1.35
     - 0.54
     - 1.64
     - 0.33
     - 0.18
   * - npn_vce (V)
     - at most 1.5
     - 1.419
     - 1.513 missed
     - 1.486
     - 1.511 missed
     - 1.474
     - 1.454

The centre figures of the other corners are printed for reference only, because the centre row holds at tt. Every
row is met at every crossing except npn_vce at the two cold corners. The run ends with ``SIGNOFF FAIL``, for two
reasons. The configuration is of kind analog, which requires every simulated block to be drawn, so each row of a
whole-filter bench fails with "ptat_bias, tune_dac, vcm_ref has no layout yet". signoff then judges the same
figures with those three blocks on their schematics and reports them as met or missed there, and those are the
figures above. The second reason is the npn_vce miss.

The tuning range follows the passives, not the transistors. Corners with the same rppd and cap_cmim corner give f0
at codes 0 and 15 within 0.3% of each other, whatever the MOS and npn13G2 corner, the supply and the temperature.
This is the intended effect of the PTAT bias, which makes Rx follow a resistor ratio.

Misses
------

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
     - What was seen
   * - npn_vce
     - slow_cold
     - 1.513 V
     - The largest collector-emitter voltage is on Q1 of CFA1 (xq11, collector kc, emitter on x), during the 1 us
       supply ramp. The 1 ms ramp stays below that value.
   * - npn_vce
     - slow_cold_fast_passives
     - 1.511 V
     - The same device during the same 1 us ramp, so the passives hardly change the figure.

slow_cold is a locked corner, and the soa bench is run there in the sign-off too, so its npn_vce row meets the
same figure on the extracted core. The CI run of commit d496710, on the schematic core, gave 1.42 V at slow_cold.
The bench prints only the peak, so how long Q1 stays above 1.5 V was not measured. No circuit was changed for this
run.

Both misses came from kc standing high while IB was still off (Design failures, "Collector-emitter voltage before
the bias arrives"). With the vk1 PTAT drop shortened, the soa bench gives 1.461 V at slow_cold
(``signoff sim signoff/elltune.toml soa --corner slow_cold``) and 1.460 V at slow_cold_fast_passives
(``signoff sim sweeps/crossings.toml soa --corner slow_cold_fast_passives``), both on commit ad78795. The other
benches were not run again at the crossings.

Three figures lie close to their limits. f0 at code 0 is 3.441 MHz against 3.5 MHz at both corners with fast
passives. f0 at code 15 is 7.071 to 7.087 MHz against 7.0 MHz at the three corners with slow passives. vcm_isolation
is 0.992% against 1% at slow_cold_fast_passives.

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
