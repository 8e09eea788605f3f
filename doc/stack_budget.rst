Stack budget
============

The conveyor loop is chosen so that no branch stacks more than two junctions between the rails. The two-junction
law 4 IB sinh(v/2VT) needs two junctions in each half, but only Q1 sits between x and its rail-side device. The
second junction of the source half is Qy, a follower of y that carries a mirrored copy of I1, so that
Vbe(Qy) + Vbe(Q1) is fixed by the diode pair QD1, QD2 and I1 = 2 IB exp(-v/2VT). The sink half is a translinear
inverter to vss (QA, QB against Q3 and Q2), which gives I2 = (2 IB)^2 / I1 without stacking on x at all. A naive
loop with both halves stacked around x needs four junctions plus two current sources, about 3.04 V at -20 C
before any headroom.

vcm is a fixed 1.20 to 1.26 V from Vbe plus a PTAT drop (vcm_ref). It sits low in the window that the upper
nodes allow, because P and the buffer's G are one Vbe above vcm and must leave room for a pMOS source below vdd
at 3.0 V and -20 C. The lower nodes (E1 and Ea, one Vbe below vcm) still leave 0.40 V or more for their nMOS sinks.

Every npn collector rides on vk1, a PTAT drop above the y input (follower Qg down, diode QC up, then rppd), through
an nMOS cascode or follower. The x and z sinks sit under cascodes gated from vk1, so x and z can float during
power-up without any npn seeing more than vk1 while the load's return follows vcm. No collector voltage follows
vdd.

Levels at the top code
----------------------

The table gives node voltages against vss in CFA2 of the whole filter, from the stack bench at code 15
(``signoff sim signoff/elltune.toml stack --corner slow_cold``, and likewise for fast_hot and tt, on commit ad78795).

.. list-table::
   :header-rows: 1

   * - Node or margin
     - slow_cold (3.0 V, -20 C)
     - tt (3.3 V, 27 C)
     - fast_hot (3.6 V, 85 C)
   * - vcm = y = x
     - 1.197
     - 1.224
     - 1.259
   * - P (Q1 base, top of QD1 and QD2)
     - 1.933
     - 1.896
     - 1.851
   * - vdd less P (room for the P source and its cascode)
     - 1.067
     - 1.404
     - 1.749
   * - E1 (Qy emitter, nMOS sink drain)
     - 0.460
     - 0.552
     - 0.668
   * - Q1 collector (kc)
     - 1.561
     - 1.672
     - 1.809
   * - Q1 Vce
     - 0.364
     - 0.448
     - 0.550
   * - Q1 base-collector forward voltage
     - 0.372
     - 0.224
     - 0.042
   * - z-mirror diode node against kc (Q1 cascode Vds)
     - 0.471
     - 0.709
     - 0.919
   * - T (top of QA, QB)
     - 1.457
     - 1.325
     - 1.161
   * - M (Q3 emitter, sink drain)
     - 0.721
     - 0.654
     - 0.570
   * - Buffer G (Qd base)
     - 1.998
     - 1.973
     - 1.942
   * - Buffer Ea (Qa emitter, sink drain)
     - 0.399
     - 0.478
     - 0.578
   * - vrail (follower collectors)
     - 1.577
     - 1.686
     - 1.821

The tightest margins are at slow_cold: the cascode above Q1 keeps 0.47 V, the nMOS sinks at E1 and Ea keep 0.46 and
0.40 V, and Q1 runs with 0.37 V of base-collector forward bias. A single device with Vbc = 0.32 V at slow_cold
lost 0.7% of its current; at 0.37 V the loss was not measured on its own, but f0, Q and THD at slow_cold moved by
under 0.2% and 0.01 dB when the vk1 drop was shortened (Design failures, "Collector-emitter voltage before the bias
arrives").

npn13G2 Vce
-----------

In steady state every npn13G2 Vce stays well under 1.5 V at every corner. The largest belong to the followers on
vrail with their emitters one Vbe below vcm (Qy and Qa, 1.18 and 1.21 V at slow_cold). The soa bench (row npn_vce)
also covers a 1 us ramp with a 30 us hold and a 1 ms ramp, and prints the count of ngspice SOA warnings beside the
figure. In the CI run of commit 0471bc3 the buffer input follower Qa of CFA1 reached 1.72 V at fast_hot, 1.63 V at
tt and 1.55 V at slow_cold for about a microsecond during the 1 us ramp, which the collector level vk1 built on y
mended. On the extracted core Q1 of CFA1 then reached 1.513 V at slow_cold while IB was still off, and the
shorter vk1 drop brings it to 1.461 V (soa bench at slow_cold, commit ad78795).
