f0 under mismatch, attempt 3: the PTAT pair in 16 and 64 units
===============================================================

The single npn of the PTAT core against its eight units spreads IB by about 5% at every code, the largest share
of the f0 spread. The pair was rebuilt as 16 units (two branches) against 64 (one branch), a current density
ratio of 8, which would take that share under 2%.

Runs: startup, startup_fast and the codes bench with 10 mismatch samples at tt, on three builds of the pair
(Design failures, "PTAT pair in 16 and 64 units").

1. With a 400 um2 pMOS pair and larger reference mirrors: the startup bench at slow_cold stopped at 643 us with
   "Timestep too small", and the codes bench with samples lost sample 4.
2. The same arrays with MOS gate-line filters: 4 of the first 8 runs of the codes bench with samples fell back to
   a transient operating point.
3. The arrays with the earlier pMOS pair and mirrors: 5 of 11 runs of the same bench fell back to a transient
   operating point.

No edge bench figure was reached, because the mismatch samples lost their operating point. The pair stays one
unit against eight, and both rows keep the figures of attempt 2.
