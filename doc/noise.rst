Output noise
============

The noise bench integrates the output noise from 0.5 to 10 MHz at the code nearest 5 MHz, with .noise, against the
limit of 200 uVrms. Most of it is the conveyors' own: the bias sources of the translinear loop (P and T), the loop
junctions, and the buffer bias in CFA2, whose w is the output. vcm_ref adds its output filter's resistance.

Fixes
-----

The buffer's Vbe sum (down through Qa, up through Qb and Qc, down through Qd) passes the relative current noise of
its nad line to w three times over, because Qa carries eight sink units less four source units and Qd four sink
units. Every unit of the ia and nad lines therefore stands on its own rppd (10 kohm on the pMOS side, 5 kohm on the
nMOS side), and the loop's bias mirrors from ib on 100 kohm. IB, C1 and C2 are scaled together by 11/9 (Ilsb
111 nA), which lowers every loop source against the signal. A gate-line RC filter on the buffer bias was tried and
dropped, because its resistors' noise above the filter corner was larger than the diodes' own (Design failures,
"Output noise at fast_hot, again").

Largest sources at fast_hot
---------------------------

The bench lists the five largest device groups, where instances that differ only in a trailing number form one
group (the two units of a bias source, or the four units of one quad). The extracted core renumbers its devices,
so the names below come from the same bench on the schematic core:
``signoff sim signoff/elltune.toml noise --corner fast_hot --schematic --samples 0`` on commit 42bbba4, code 3,
185.7 uVrms in all.

.. list-table::
   :header-rows: 1

   * - Rank
     - Group
     - uVrms
   * - 1
     - CFA1 P-source degeneration resistors (xdeg_p1, xdeg_p2)
     - 71.2
   * - 2
     - CFA1 P-source pMOS (xsource_p1, xsource_p2)
     - 51.5
   * - 3
     - vcm_ref output filter resistor (xfilter_out)
     - 50.5
   * - 4
     - CFA2 nad reference diode (xdiode_nad)
     - 49.7
   * - 5
     - CFA1 T-source degeneration resistors (xdeg_t1, xdeg_t2)
     - 47.9

On the extracted core the same bench gave 190.6 uVrms at fast_hot (``signoff sim signoff/elltune.toml noise
--corner fast_hot --samples 0``). The figures at every corner stand in the README's results table.
