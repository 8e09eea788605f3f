Follower stability
==================

A CC-CFA with x tied to w is a unity-gain voltage follower from y to w. Its loop runs from x through the
translinear loop and the z mirrors (alpha = 3/2) to z, and back through the buffer to x. z is a high-impedance
node, so the capacitance on z sets the dominant pole of that loop and the inner nodes of the z path add the rest
of its phase. In the filter, z carries C1 (3.63 pF) or C2 (6.28 pF). If you place the CC-CFA elsewhere, for example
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
     - ideal capacitor ``cz`` to vss, a deck parameter, beside the extracted wiring of the core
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

The figures come from ``make stability`` on commit 410f4b6, with the drawn core extracted, which ran 35
single-threaded points two at a time in about 28 minutes while other work shared the machine. It calls
``python3 -m elltune.stability --corners tt,slow_cold,fast_hot``, and each point is one run of the form ``signoff
sim signoff/elltune.toml stability --corner tt --at cz=1.41p -j 1 --out build/stab_tt_1.41p``.

.. list-table::
   :header-rows: 1

   * - Corner
     - IB (uA)
     - Smallest stable cz
     - Overshoot there
     - Largest unstable point
     - Overshoot at 2 pF
   * - tt (3.3 V, 27 C)
     - 2.57
     - 1.41 pF
     - 13.9%
     - 1.3 pF, 18.3%
     - 0.13%
   * - slow_cold (3.0 V, -20 C)
     - 1.97
     - 1.41 pF
     - 12.2%
     - 1.3 pF, 16.7%
     - 0.14%
   * - fast_hot (3.6 V, 85 C)
     - 3.41
     - 1.54 pF
     - 10.7%
     - 1.41 pF, 15.3%
     - 0.24%

The limit lies between 1.3 pF and 1.54 pF at every corner, because the loop's resistances and its inner poles both
follow IB. It is about 1.7 times the 841 fF that an earlier schematic netlist gave, before the core was drawn and
IB, C1 and C2 were scaled; these runs do not separate the two causes. C1 is 2.4 times the largest limit (1.54 pF)
and C2 is 4.1 times. With 3.64 pF the follower overshoots by under 0.001% at every corner.

Waveforms
---------

Up to 500 fF the follower's operating point is unstable. w oscillates from the start of the transient, before the
step (at tt and 20 fF, 563 mVpp at 26.4 MHz). The overshoot figure there compares that swing with the 20 mV step and
only shows that the step is lost in it.

.. list-table::
   :header-rows: 1

   * - cz
     - Figure
     - tt
     - slow_cold
     - fast_hot
   * - 20 fF
     - oscillation
     - 563 mVpp, 26.4 MHz
     - 455 mVpp, 24.0 MHz
     - 683 mVpp, 29.6 MHz
   * - 200 fF
     - oscillation
     - 158 mVpp, 46.6 MHz
     - 138 mVpp, 42.5 MHz
     - 192 mVpp, 50.1 MHz
   * - 500 fF
     - oscillation
     - 58.2 mVpp, 53.3 MHz
     - 54.1 mVpp, 48.3 MHz
     - 71.6 mVpp, 57.6 MHz
   * - 1 pF
     - overshoot, ringing decayed
     - 34.6%
     - 32.8%
     - 35.5%

As cz grows the oscillation shrinks and its frequency rises. From 1 pF the ringing decays to under 1 uV within
the last microsecond, and the overshoot then falls below 15% between 1.3 pF and 1.54 pF.
