Mismatch record
===============

The kit draws a mismatch for every device instance. For the npn13G2 it draws the emitter area with a 10% sigma
whatever its size, so each matched junction of the translinear loop and of the x and z sinks is built from four
repeated unit instances, and copies made with m= are never used. This page gives the spread that 30 mismatch
samples at tt produce in the conveyor and in the whole filter, beside the matching budget of the plan.

Run
---

``make matching`` runs the tune bench (whole filter, AC response at code 5) and the match bench (one CC-CFA at
code 5, small-signal Rx and alpha from x and z) over 30 mismatch samples at tt, on the extracted core, and then
``python3 -m elltune.matching build/matching``. The figures below come from that run on commit e7025eb,
summarised by the script as committed beside this page. IB is read in the DAC output device that feeds the
conveyor, and f0, Q and peak gain come from the tune bench's response at the same code. Every one of the 30
samples kept its operating point in both benches.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Lowest
     - Highest
     - Budget (1 sigma)
   * - IB (uA)
     - 1.369
     - 7.08%
     - 1.144
     - 1.659
     - 1.8% for the PTAT pair of 8 against 64 units
   * - Rx (kohm)
     - 9.731
     - 7.17%
     - 7.993
     - 11.10
     - 5%
   * - alpha
     - 1.504
     - 2.45%
     - 1.432
     - 1.579
     - 3.2%
   * - f0 (MHz)
     - 4.797
     - 6.58%
     - 4.198
     - 5.699
     - about 4.5% as a result
   * - Q
     - 1.403
     - 5.55%
     - 1.267
     - 1.568
     - about 5% as a result
   * - Peak gain (dB)
     - 3.781
     - 0.706 dB
     - 2.560
     - 5.277
     -

Reading the figures
-------------------

alpha meets its budget with room, because the z mirror and the I1 copies were enlarged and the sinks are quads.
Rx does not. It follows VT/2IB, so it carries the whole IB spread, and IB spreads by 7.1% against the 1.8% that the
plan gives the 8-against-64 PTAT pair. The core is still one unit against eight, whose emitter-area draw alone
spreads IB by about 5%. How the rest divides between the DAC and the conveyor's own IB mirror was not measured.
f0 follows Rx, so it spreads by about as much.

Q depends on the ratio of the two conveyors' Rx and on alpha, so a common IB error cancels in it. Its 30 samples
stay between 1.267 and 1.568, inside the window of 1.1985 to 1.6215. The f0 mismatch rows at the ends of the
tuning window cannot be met with this IB spread, as Design failures, section "f0 under mismatch at the ends of the
window", records.
