Follower stability
==================

A CC-CFA with x tied to w is a unity-gain voltage follower from y to w. Its loop runs from x through the
translinear loop and the z mirrors (alpha = 3/2) to z, and back through the buffer to x. z is a high-impedance
node, so the capacitance on z sets the dominant pole of that loop and the inner nodes of the z path add the rest
of its phase. In the filter, z carries C1 (3.17 pF) or C2 (5.15 pF). If you place the CC-CFA elsewhere, for example
as a buffer or with a small load on z, z must carry at least the capacitance given below.

Bench
-----

The stability bench holds one CC-CFA wired as a follower, biased by the project's own blocks.

.. list-table::
   :header-rows: 1

   * - Item
     - Setting
   * - Bias
     - ptat_bias, tune_dac at code 15 and vcm_ref, so IB is at its largest and the loop at its widest bandwidth
   * - Input
     - y driven through 1 kohm from a copy of vcm
   * - z load
     - ideal capacitor ``cz`` to vss, a deck parameter, beside the 5 fF wire estimate inside the core
   * - Output load
     - 2 pF and 10 kohm on w to the copy of vcm
   * - Stimulus
     - 20 mV step with a 1 ns edge at 1 us, transient from the operating point to 5 us with a 1 ns step ceiling
   * - Figures
     - ``ib_op_ua`` and ``ib_ua`` (IB at the operating point and at the step), ``overshoot_pct``, ``ringing_mv``
       (peak to peak of w over the last microsecond) and ``ringing_mhz`` (its frequency, 0 when it swings by less
       than 1 uV)

The run fails if the operating point falls back to ngspice's transient start or IB is below 0.2 uA. ``cz`` is an
ideal capacitor, so the corners do not scale it. A drawn capacitor must reach the value below at its low corner.

The follower counts as stable when it overshoots by less than 15% and w swings by less than 1 mV peak to peak
(5% of the step) in the last microsecond. The search runs the bench at 20 fF, 50 fF, 100 fF, 200 fF, 500 fF,
1 pF, 2 pF and 3.64 pF, takes the largest unstable point, and bisects geometrically three times between it and the
next point of the list. Bisection points are rounded to three figures.

Smallest z capacitance
----------------------

The figures come from ``make stability`` on the schematic netlists, which ran 33 single-threaded points in
13 minutes, two at a time. It calls ``python3 -m elltune.stability --corners tt,slow_cold,fast_hot``, and each point
is one run of the form ``signoff sim signoff/elltune.toml stability --corner tt --at cz=841f -j 1 --out
build/stab_tt_841f``.

.. list-table::
   :header-rows: 1

   * - Corner
     - IB (uA)
     - Smallest stable cz
     - Overshoot there
     - Largest unstable point
     - Overshoot at 1 pF
   * - tt (3.3 V, 27 C)
     - 2.12
     - 841 fF
     - 13.7%
     - 771 fF, 17.5%
     - 6.9%
   * - slow_cold (3.0 V, -20 C)
     - 1.62
     - 841 fF
     - 12.3%
     - 771 fF, 16.5%
     - 5.4%
   * - fast_hot (3.6 V, 85 C)
     - 2.82
     - 841 fF
     - 14.0%
     - 771 fF, 17.7%
     - 7.3%

The limit lies between 771 fF and 841 fF at every corner, because the loop's resistances and its inner poles both
follow IB. C1 is 3.8 times that limit and C2 is 6.1 times. From 2 pF up the follower overshoots by less than 0.01%.

Waveforms
---------

Up to 200 fF the follower's operating point is unstable. w oscillates from the start of the transient, before the
step, with a swing that sits mostly above vcm (at tt and 20 fF, from 43 mV below to 444 mV above the copy of vcm).
The overshoot figure there compares that swing with the 20 mV step and only shows that the step is lost in it.

.. list-table::
   :header-rows: 1

   * - cz
     - Figure
     - tt
     - slow_cold
     - fast_hot
   * - 20 fF
     - oscillation
     - 487 mVpp, 31.3 MHz
     - 393 mVpp, 28.2 MHz
     - 590 mVpp, 35.4 MHz
   * - 20 fF
     - overshoot
     - 1370%
     - 1410%
     - 10400%
   * - 200 fF
     - oscillation
     - 77.2 mVpp, 71.5 MHz
     - 67.5 mVpp, 64.5 MHz
     - 84.9 mVpp, 81.3 MHz
   * - 500 fF
     - overshoot, ringing decayed
     - 42.1%
     - 41.2%
     - 41.6%

As cz grows the oscillation shrinks and its frequency rises. From 500 fF the ringing decays to under 1 uV within
3 us of the step, and the overshoot then falls below 15% between 771 fF and 841 fF.
