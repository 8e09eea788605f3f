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
power-up without any npn seeing more than vk1. No collector voltage follows vdd.

Levels at the top code
----------------------

The table gives node voltages against vss in CFA2 of the whole filter, from the stack bench at code 15
(``signoff sim signoff/elltune.toml stack --corner slow_cold``, and likewise for fast_hot and tt, on commit 2e362fe).

.. list-table::
   :header-rows: 1

   * - Node or margin
     - slow_cold (3.0 V, -20 C)
     - tt (3.3 V, 27 C)
     - fast_hot (3.6 V, 85 C)
   * - vcm = y = x
     - 1.197
     - 1.224
     - 1.260
   * - P (Q1 base, top of QD1 and QD2)
     - 1.960
     - 1.928
     - 1.889
   * - vdd less P (room for the P source and its cascode)
     - 1.040
     - 1.372
     - 1.711
   * - E1 (Qy emitter, nMOS sink drain)
     - 0.434
     - 0.520
     - 0.630
   * - Q1 collector (kc)
     - 1.631
     - 1.759
     - 1.915
   * - Q1 Vce
     - 0.433
     - 0.534
     - 0.656
   * - Q1 base-collector forward voltage
     - 0.329
     - 0.169
     - -0.026
   * - z-mirror diode node against kc (Q1 cascode Vds)
     - 0.521
     - 0.771
     - 0.999
   * - T (top of QA, QB)
     - 1.511
     - 1.389
     - 1.237
   * - M (Q3 emitter, sink drain)
     - 0.748
     - 0.685
     - 0.608
   * - Buffer G (Qd base)
     - 1.999
     - 1.974
     - 1.943
   * - Buffer Ea (Qa emitter, sink drain)
     - 0.400
     - 0.479
     - 0.578
   * - vrail (follower collectors)
     - 1.610
     - 1.735
     - 1.887

The tightest margins are at slow_cold: the cascode above Q1 keeps 0.52 V, the nMOS sinks at E1 and Ea keep 0.43 and
0.40 V, and Q1 runs with 0.33 V of base-collector forward bias, which costs under 1% of its current at -20 C
(a single device with Vbc = 0.32 V at slow_cold lost 0.7%).

npn13G2 Vce
-----------

In steady state every npn13G2 Vce stays well under 1.5 V at every corner. The largest belong to the followers on
vrail with their emitters one Vbe below vcm (Qy and Qa, 1.18 and 1.21 V at slow_cold). The soa bench (row npn_vce)
also covers a 1 us ramp with a 30 us hold and a 1 ms ramp, and prints the count of ngspice SOA warnings beside the
figure. In the CI run of commit 0471bc3 the buffer input follower Qa of CFA1 reached 1.72 V at fast_hot, 1.63 V at
tt and 1.55 V at slow_cold for about a microsecond during the 1 us ramp, so that row is still open.
