Distortion record
=================

The filter's distortion is second order. Each conveyor's x stage is a class-AB translinear loop in which Q1
carries I1 and the sink half forms I2 = (2IB)^2/I1 through Qy1 and the inverter Q3. Those two junctions see a copy
of I1 that has passed the pMOS z mirror (xmirror_copy1, xmirror_copy2, xcasc_copy) and the nMOS copy mirror on nid
(xcopy_in, xcopy_e1, xcopy_m). When the copy is late, I2 no longer follows I1 and the even terms of the two halves
stop cancelling. The z output adds a second difference, because its source half passes the pMOS mirror while its
sink half passes only npn13G2 (xqz_1 to xqz_12, xcasc_z).

Harmonics
---------

The thd bench (20 mVpp at 5 MHz, 1 kohm source, 2 pF and 10 kohm load, extracted core) prints HD2 and HD3 beside
THD. The figures below come from the CI-style run of commit 635e01a (``bash .ci/run`` on a clean clone).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - THD (dBc)
     - HD2 (dBc)
     - HD3 (dBc)
   * - tt
     - 5
     - -33.44
     - -33.58
     - -48.60
   * - slow_cold
     - 8
     - -31.86
     - -32.04
     - -45.97
   * - fast_hot
     - 3
     - -34.63
     - -34.74
     - -50.99

HD3 is 14 to 16 dB under HD2 at every corner, so the x law is not the limit. The specification's limit is -36 dBc.

Lags at 5 MHz
-------------

The extracted core cannot be probed, and at the ports the copy lag shows only at second order. The lag bench
(benches/lag.sp) therefore holds one schematic CC-CFA in the place of CFA2, biased from the real ptat_bias,
tune_dac and vcm_ref, with y on vcm, x driven through 1 kohm, C1 on z and the filter's load on w. Every inner node
carries a cparasitic load equal to the sum of the extraction's coupling capacitors on that net, each counted as a
capacitor to ground. The probes are 0 V sources in a copy of the schematic (benches/cccfa_probe.spice). A 10 H
inductor holds z at the vcm level at DC and is open above 1 MHz. Note that these lags come from the schematic
conveyor with those loads, not from the extracted core.

Run it with ``make lags``. The target extracts the core, writes the probe copy and the wire loads with
benches/make_lag.py, and runs the bench at code 5 at the three corners and at code 8 (the nominal code) at
slow_cold. The copies are given against I1 (ideal 1 at 0 degrees), the halves of z as their share of the current
leaving z against the current leaving x (ideal 0.75 at 0 degrees). A negative phase is a lag. The figures come
from that target on commit c6b1777.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, code 5
     - slow_cold, code 5
     - slow_cold, code 8
     - fast_hot, code 5
   * - I1 at DC (uA)
     - 2.78
     - 2.13
     - 2.68
     - 3.67
   * - pMOS copy into nid
     - 0.997, -6.2 deg
     - 0.996, -6.8 deg
     - 0.996, -6.0 deg
     - 0.998, -5.8 deg
   * - Copy into e1 (Qy1)
     - 0.967, -17.5 deg
     - 0.959, -19.2 deg
     - 0.963, -16.9 deg
     - 0.973, -16.4 deg
   * - Copy into m (Q3)
     - 0.970, -17.5 deg
     - 0.967, -19.2 deg
     - 0.972, -16.9 deg
     - 0.966, -16.4 deg
   * - nMOS share of the copy lag
     - -11.3 deg
     - -12.4 deg
     - -10.9 deg
     - -10.6 deg
   * - Source half of z
     - 0.779, +4.6 deg
     - 0.789, +5.2 deg
     - 0.782, +4.5 deg
     - 0.773, +4.2 deg
   * - Sink half of z
     - 0.746, -11.6 deg
     - 0.744, -13.1 deg
     - 0.741, -11.3 deg
     - 0.747, -10.5 deg
   * - Spread of the halves
     - 16.2 deg
     - 18.3 deg
     - 15.8 deg
     - 14.6 deg

The copy of I1 reaches Qy1 and Q3 17.5 degrees late at tt, about 10 ns. A third of it is the pMOS z mirror and
two thirds is the nMOS copy mirror on nid, against a hand estimate of 9 degrees for the nMOS copies alone. The
source half of z leads the x current because I1 takes up what the late I2 misses, and it trails I1 by the pMOS
mirror's 6 degrees. The halves of z are therefore 15 to 18 degrees apart.

Two variants were run on working copies of the bench outside the project, at tt code 5 unless named:

- Without the extracted wire loads the copy is 13.8 degrees late (9.1 degrees of it in the nMOS mirror), so the
  wiring adds about 4 degrees. The largest loads on the copy path are m (44 fF), e1 (35 fF) and nid (19 fF).
- With the three nMOS copies shortened to w = 4 um, l = 0.5 um, the nMOS share falls to 1.4 degrees at tt,
  slow_cold code 8 and fast_hot, the copy is 7.1 to 7.5 degrees late and the halves are 5.3 to 6.2 degrees apart.
  The short copies lose DC accuracy, though. The copy into e1 is 11% low at slow_cold code 8, on top of the
  mismatch that the design review finds for such copies (K1).

What is left after short copies is the pMOS z mirror's 6 degrees, which also sets the spread of the halves. A fix
must therefore take the capacitance off nid (or drive the copy gates from a follower) and balance the pMOS lag
of the source half against the sink half, not only shorten the copies.

Ideal parts
-----------

Design failures, "Distortion of the drawn core", item 5, splits HD2 at tt by replacing parts of the schematic
conveyor, loaded with the same wire capacitances, by ideal current-controlled sources (thd bench on working copies
of commit 635e01a). The loaded schematic reads HD2 -33.49 dBc against the extracted core's -33.58.

.. list-table::
   :header-rows: 1

   * - Ideal part
     - HD2 at tt (dBc)
   * - none
     - -33.49
   * - the whole copy of I1 into Qy1 and Q3
     - -41.93
   * - the nMOS copy mirror on nid
     - -38.02
   * - the pMOS copy into nid
     - -35.59
   * - the source half of z
     - -33.80
   * - the copy and the source half of z
     - -42.44

The copy's lag carries 8.4 dB of HD2, two thirds of it in the nMOS copy mirror; the halves of z out of step carry
under 0.5 dB.

