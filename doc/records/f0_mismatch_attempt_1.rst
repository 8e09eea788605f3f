f0 under mismatch, attempt 1: single npn13G2 instances
=======================================================

Each loop junction and each x and z sink of the CC-CFA was one npn13G2 instance with Nx set to the ratio, as in
the first cut. The kit draws the emitter area of every instance with a 10% sigma whatever Nx, so each junction
carried its own full draw.

Run: the edge bench with 10 mismatch samples in the CI run of commit d496710 (schematic core).

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Limit
     - Samples
     - Outside
   * - f0_lowest_mismatch (code 0)
     - fast_hot
     - at most 3.5 MHz
     - 3.21 to 3.89 MHz
     - 4 of 10
   * - f0_highest_mismatch (code 15)
     - slow_cold
     - at least 7 MHz
     - 6.46 to 7.81 MHz
     - 5 of 10

Both rows missed.
