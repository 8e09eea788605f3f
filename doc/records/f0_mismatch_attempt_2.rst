f0 under mismatch, attempt 2: quads, degenerated bias mirrors and a re-centred window
======================================================================================

Every loop junction and the x and z sinks were built as quads of unit instances, drawn common-centroid. The bias
mirrors stand on rppd, the z mirror units were enlarged to 2 um2 and the I1 copies to 8 um2, and the offset and
the C1, C2 product re-centred the window to margins of 1.6% at code 0, fast_hot, and 1.2% at code 15, slow_cold.
By the matching budget (Rx 5%, alpha 3.2%, IB about 4%) sigma f0 stays near 4%, against those margins.

Run: the edge bench with 10 mismatch samples in the CI run of commit 928f948 (extracted core).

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
     - 3.43 to 3.83 MHz
     - 4 of 10
   * - f0_highest_mismatch (code 15)
     - slow_cold
     - at least 7 MHz
     - 6.97 to 7.86 MHz
     - 1 of 10

Both rows missed. This is the design that was kept.
