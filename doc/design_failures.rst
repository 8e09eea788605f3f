Design failures
===============

Each entry is a failure met while the filter was built, with its cause and the fix. Figures name the run that
showed them. Runs named as `signoff sim` commands without a commit were made on working netlists between commits,
described in the entry.

npn collectors above 1.5 V during power-up
------------------------------------------

The soa bench at tt found 2.09 V, then 2.50 V, across the z and x sinks (Q2, QZ) and 9,996 SOA warnings, in the
1 us ramp and in the 1 ms ramp up to about 2.2 V of supply. While vcm is still low the conveyor loops cannot close,
so the z and x nodes float towards vdd and the sinks see the whole node voltage. Q1 and Qy met the same problem
from the other side, with a fixed collector level and an emitter still near 0 V.

Fix: the collector level vk1 is now built on a follower of y (Qg down, QC up, then a PTAT drop), so every npn
collector rides on the input level. The x and z sinks sit under nMOS cascodes gated from vk1, so x and z can float
without any npn seeing it. The same bench then gave 1.36 V and no warning at tt, and 1.32 to 1.38 V at the three
corners. After the bias trim and the faster vcm start below, the CI run of commit 0471bc3 found 1.55 to 1.72 V on
the buffer input follower Qa of CFA1 during the 1 us ramp. That case is open and listed.

Slow common-mode start
----------------------

With a 1.19 Mohm, 12.7 pF output filter, vcm_ref took over 100 us to settle after power-up, longer than any
transient bench waits. The noise bench at fast_hot gave 208.6 uVrms with that filter and 208.8 uVrms with 50 kohm,
so the filter resistor was cut to 50 kohm and vcm now settles in a few microseconds.

Output noise at fast_hot
------------------------

The noise bench at fast_hot gives about 209 uVrms against 200. RC-filtering the conveyor's IB gate line (300 kohm,
2 pF) changed it by less than 0.1 uVrms, so the bias lines are not the cause. The noise comes from the loop and
z-mirror devices themselves. The row stays in the pending list with its figure.

Mismatch far above the plan's budget
------------------------------------

Ten mismatch samples of the codes bench at tt gave Q from 1.36 to 1.82 and peak gain from 1.3 to 5.8 dB. The kit's
npn13G2 mismatch model draws the emitter area with a 10% sigma for every device, whatever its size, and the z
mirrors use 1 um^2 pMOS in moderate inversion to keep their pole above 30 f0 (sigma Vt about 4.5 mV each). Alpha and
Rx each spread by several percent, against the plan's 3 to 4% for alpha. The q_high_mismatch and q_low_mismatch
rows stay in the pending list with their figures.

Drift bench measured nothing
----------------------------

The first drift bench reported under 0.3% change with an ideal, temperature-independent bias, where about 16% was
expected. ngspice's reset restores the deck's temperature, so the reference sweep ran at the corner temperature.
The bench now sets the temperature and supply after every reset, and the same stand-in then showed -16.4% at 85 C.

Operating point of the whole filter
-----------------------------------

With the PTAT bias block in place, ngspice's operating point failed Newton, gmin and source stepping at slow_cold and
tt, and its transient fallback landed in the zero-current state. Each block converged alone, and the filter with an
ideal bias converged too. The singular-matrix reports named nodes between rppd resistors in series, so every such
chain was replaced by one bent rppd (the b parameter), after which tt, slow_cold and fast_hot converged at the code
that was tried. In the CI run of commit 0471bc3 slow_cold still lost the operating point at 9 of 16 codes, and tt
lost it at -20 C and 3.0 V in the drift bench.

The case was then taken apart with plain ngspice op runs on copies of spice/ (commit e3509ac), outside CI. The
matrix used to judge each change holds 84 operating points: the 16 codes at each of the three corners, and codes 0,
5 and 15 at every process at -20 and 85 C, 3.0 and 3.6 V. The design failed 10 of them, all at -20 C and 3.0 V.

1. Blocks with ideal neighbours, then pairs, at slow_cold. The DAC, the PTAT block, vcm_ref and the two conveyors
   each converged at all 16 codes, and so did every pair but the PTAT block feeding the ia pin of CFA1. Feeding the
   conveyor's level chain (vcas) from an ideal current cleared slow_cold, but so did several unrelated changes
   (an ideal vrail, the buffer collectors moved to vdd, a 1.2 kohm level resistor), and each of them failed other
   points of the matrix (11 to 17). The failure moved with every small change, so no single conveyor part was the
   cause.
2. Simulator settings. itl1 = 1000, 200 gmin or source steps, noopiter, KLU, a looser pivot tolerance, gmin
   1e-13, a tighter abstol and reltol = 1e-3 each left code 1 at slow_cold failing. A nodeset on a few bias
   nodes moved the failures but left them at -20 C and 3.0 V. A nodeset of every node, taken from a converged
   solution, converged.
3. Resistor model. With every rppd replaced by an ideal resistor of the same value, all 84 points converged, each
   in under 12 s. Replacing the rppd of one block only did not help, and neither did a tied thermal node or other
   depletion parameters. Replacing only the 11 resistors of 150 kohm and more converged all 84 points, and among
   those the three filter resistors alone were enough: xfilter_p and xfilter_n in tune_dac and xfilter in vcm_ref.
   Each of them feeds a gate line, so it carries no DC current.

Fix: the three gate-line filters use a long MOS in triode (pMOS with its gate at vss on the pMOS line, nMOS with
its gate at vdd on the nMOS lines) in place of rppd, sized for the same poles. The same op runs then converged all
84 points, each in under 9 s. Every bench whose figures rest on an operating point now refuses a run in which ngspice
fell back to its transient op, and the benches that need the bias print it.

Operating point of the mismatch samples
---------------------------------------

After the gate-line fix, the CI run of commit e923440 still lost the operating point of mismatch sample 6 at tt,
code 5 (codes bench), and of sample 6 at slow_cold (edge bench). ngspice reported a singular matrix at the
internal branch of xrfcb, one of the four rppd filter resistors on the PTAT block's gate and cascode lines, which
also carry no DC current. Plain ngspice op runs outside CI (tt with mismatch, code 5, seeds 1 to 24) failed 1 of 24.

1. The four PTAT filter resistors as long MOS in triode, as in the DAC. The PTAT block alone converged at every
   seed tried, but the whole filter then failed at nominal tt at codes 0, 5 and 15 and at 7 of 10 mismatch seeds at
   code 0. Reverted.
2. A 12 nA bleed from the filtered cascode line, so that its rppd carries DC current: 2 of 24 seeds failed, with no
   singular-matrix report. Not kept.
3. Simulator settings on the three failing cases: itl1 = 500, 100 gmin or source steps, a tighter abstol or vntol
   left them failing; KLU, a looser pivot tolerance and gmin = 1e-11 cleared some; noopiter cleared all three.

Fix: the sign-off runs ngspice with noopiter, so the operating point starts from gmin stepping instead of a direct
Newton attempt. 268 op runs then converged with a live bias (IB 0.49 uA and more): tt codes 0 to 15 at seeds 1 to
10, codes 0, 5 and 15 at seeds 1 to 10 at slow_cold and fast_hot, and the 16 codes at each corner without
mismatch. The circuit was not changed; the PTAT filter resistors stay rppd, and whether their zero-current
branch is what made the direct attempt fail was not shown.

Bias settles after the transient window
---------------------------------------

The first transient benches measured from 12 us, 2 us after a 10 us ramp, and gave THD of -6.8 dBc at tt. vcm was
still rising at 18 us because the 2 uA ivcm charged 14.7 pF in vcm_ref. The output capacitor was cut to 2 pF and
the measuring windows moved to 24 us. THD at tt became -41.4 dBc.

Operating point of the mismatch samples, again
----------------------------------------------

With the loop junctions built as quads, sample 6 at tt lost its operating point again in the codes bench, even
with noopiter: gmin and source stepping failed, ngspice reported NaN on the middle node of the PTAT block's
cascode-line filter (two rppd in series with a capacitor between them) and the transient fallback left IB at
0.37 uA. The middle node of two rppd in series carries no DC current, the case that the DAC's filters had met.

Fix: the four series elements of the PTAT gate-line and cascode-line filters are nMOS in triode gated from vdd
(w = 0.5 um, l = 8 um, 70 to 150 kohm over the corners), as in the DAC. The first try of this change had failed
without noopiter. With it, all 11 runs of the codes bench at tt (nominal and samples 1 to 10) converged without a
transient fallback.

Degenerated signal mirrors made Q follow the code
-------------------------------------------------

To cut the alpha spread, the z mirror and the I1 copy mirrors were first degenerated with 100 kohm of rppd a unit,
like the bias mirrors. The codes bench at tt then gave Q rising from 1.46 at code 0 to 1.61 at code 15, against 1.41
to 1.40 without, and with 50 kohm still 1.43 to 1.49. Ten mismatch samples gave q_max up to 1.72.

Fix: only the bias mirrors (the ib line and the nbd sink) are degenerated. The z mirror units are enlarged from
1 to 2 um2 and the I1 copies from 4 to 8 um2 instead. Ten samples at tt then gave a sigma of q_nominal of 3.5%
against 5.1% with the 1 um2 mirror, and Q varied by 0.05 over the codes before the C1/C2 trim took up its level.

Output noise at fast_hot, again
-------------------------------

With quads, noise at fast_hot read 214 uVrms. Listing the devices from .noise showed the buffer bias among the
largest sources: the buffer's Vbe sum passes the relative current noise of the nad line to w three times over
(Qa carries 8 sink units less 4 source units, Qd 4 sink units), and in CFA2 w is the output.

1. RC filters on the buffer's ia and nad gate lines (three 150 kohm MOS in triode and a 0.9 pF MOS gate each):
   177 uVrms, but the filter resistors became the largest single source (109 uVrms from CFA2), because their
   noise above the filter corner, 4kT/(R (2 pi f C)^2), exceeds the diode's own at the bottom of the band. Not kept.
2. Every unit of the ia and nad lines on its own rppd (10 kohm pMOS side, 5 kohm nMOS side), with IB and C1, C2
   scaled together by 11/9 (the DAC's reference in nine units, Ilsb 111 nA): 186 uVrms. Kept.

Tuning window after the IB scaling
----------------------------------

After the scaling, code 15 at slow_cold gave 6.97 MHz against 7 (codes bench, slow_cold), and code 0 at fast_hot
3.46 MHz. The 1 kohm source in series with Rx2 compresses the top of the range more at the smaller Rx. The DAC
offset was cut from 6.8 to 6.6 Ilsb (a second trim sub-unit), which widens the range by 2%, and the C1 C2 product
was trimmed so that both ends keep equal margins: 3.455 MHz at fast_hot and 7.099 MHz at slow_cold, with the
largest first step 14.66% at slow_cold (codes bench at each corner on the schematic core).

PTAT pair in 16 and 64 units
----------------------------

The PTAT core was rebuilt with its matched npn as 16 units (two branches) against 64 (one branch), a current
density ratio of 8, so that the emitter-area draw of single instances no longer spreads IB by 5%.

1. With a 400 um2 pMOS pair and larger reference mirrors: the startup bench at slow_cold stopped at 643 us with
   "Timestep too small"; trimming the PTAT resistor by 0.05% moved the abort to startup_fast at tt (8.7 us, in
   XQ1A); the codes bench with 10 samples at tt lost sample 4 (NaN on e1 of the PTAT core).
2. The same arrays with the MOS filters above: startup_fast at tt settled in 15.9 us and startup at slow_cold
   finished, but 4 of the first 8 runs of the codes bench with samples fell back to a transient operating point.
3. The 16 and 64 unit arrays with the earlier pMOS pair and mirrors: 5 of 11 runs of the same bench fell back to
   a transient operating point, with NaN on e1 and on the npn's internal substrate nodes.

gmin and source stepping fail on the large diode-connected arrays, and the cause was not found. The PTAT core
stays one unit against eight, and the pair is listed as open.

f0 under mismatch at the ends of the window
-------------------------------------------

The project rows f0_lowest_mismatch (code 0 at fast_hot, at most 3.5 MHz) and f0_highest_mismatch (code 15 at
slow_cold, at least 7 MHz) ask every one of 10 samples to stay inside a window that leaves under 2% at each end.
By the matching budget (Rx 5%, alpha 3.2%, IB about 4%), sigma f0 is near 4%, so ten samples cannot all pass.

1. Single npn13G2 instances (CI run of commit d496710): 3.21 to 3.89 MHz at fast_hot, 4 outside, and 6.46 to
   7.81 MHz at slow_cold, 5 outside.
2. Quads in the loop and sinks, bias mirrors on rppd, 2 um2 z mirror and 8 um2 copies, and the window re-centred
   with 1.6% and 1.2% margins (edge bench with 10 samples at each corner, extracted core): 3.43 to 3.83 MHz, 4
   outside, and 6.97 to 7.86 MHz, 1 outside.
3. The PTAT pair in 16 and 64 units, which would take the IB spread from 5% to under 2%, lost the operating point
   of mismatch samples in three tries (the section above) and could not be kept.

Both rows stay printed as unmet with these figures.

Distortion of the drawn core
----------------------------

The first cut gave -41.5 dBc at tt (CI run of commit d496710). With the loop junctions and sinks built as quads,
the 2 um2 z mirror and the 8 um2 I1 copies, the thd bench gave -35.4 dBc at tt on the schematic core and -33.3 dBc
on the extracted core, against -36.

1. Mirror sizes on the schematic core at tt (thd bench, working copies): 1 um2 z mirror with the bias mirrors on
   rppd -36.9 dBc, 2 um2 z mirror and 8 um2 copies -33.7 dBc, the same with 19 um rppd on the ia line -35.0 dBc.
   The 2 um2 z mirror alone costs 0.9 dB and the 8 um2 copies alone 2.3 dB (-36.3 and -37.7 dBc with the other
   mirror at its first-cut size).
2. The first-cut mirror sizes drawn (z mirror l = 0.65 um, copies 4 um2), extracted and signed off with drc, lvs
   and pex: -36.0 dBc at tt, -34.6 dBc at slow_cold and -37.3 dBc at fast_hot (thd bench, extracted core). Not
   kept, because it gives back the alpha matching of the larger mirrors and still misses at slow_cold.
3. Where the rest goes, at slow_cold on the schematic core with the first-cut mirror sizes (thd bench, working
   copies): -36.7 dBc as drawn, -36.7 dBc without the bias-mirror degeneration, -36.7 dBc without the ia and nad
   line degeneration, and -40.0 dBc with the loop junctions and sinks as single instances in the first-cut ratios.
   The quads cost 3.3 dB and the extracted wiring a further 2.1 dB.

The loss is most likely dynamic, which these runs suggest but do not prove: every unit of a quad runs at a quarter
of the current, so the junction capacitance of the loop and sink nodes grows fourfold against the same gm, and
poles that follow the signal current at p, t, m and zc shift its phase. By its sinh law the x terminal alone would
give about -45 dBc at the 2 uA peak x current. Doubling IB with C1 and C2 would double those poles against f0,
within the supply budget (0.295 of 0.5 mA), but it needs the DAC output and every degeneration resistor of the
core rescaled and the core redrawn. The row stays in the pending list with the figure of the kept design.

4. The nMOS copy mirror with its gates driven from a follower, so that nid carries drains only (schematic core,
   working copies of commit c66e6ac, code searched by the thd bench). The follower is an sg13_hv_nmos from vdd, 4 um
   by 0.5 um, on one nad unit with its 5 kohm rppd. The lag bench gave an nMOS copy lag of 3.3 degrees against 11.3
   at tt (3.9 against 12.4 at slow_cold), and the z halves 8.2 degrees apart against 16.2. The thd bench gave -39.0
   dBc at tt (HD2 -39.3, HD3 -50.3) against -35.4, and -36.4 dBc at slow_cold (HD2 -36.7), with Q at 1.33, below the
   1.41 that C1 and C2 would be trimmed to. A cap_cmim from zo to vdd, which lags the source half to balance the
   sink half, brought the halves to 0.5, 2.0 and 0.6 degrees apart at tt, slow_cold and fast_hot at 273 fF, but THD
   grew worse: -37.4, -34.7 and -39.6 dBc (-38.5 and -35.7 dBc at tt and slow_cold with 135 fF). The extracted core
   has so far read about 2 dB worse than the schematic, so the follower alone would leave slow_cold near -34.5 dBc
   against the -38 that two decibels of margin ask for. It was not drawn. The z halves in step are therefore not the
   whole of HD2: the cap added excess phase that raised Q from 1.33 to 1.64 at tt (peak gain 3.35 to 4.93 dB), and
   the rest of the second order most likely comes from the sink half's own nonlinear poles at m and t, which these
   runs do not separate.

5. Where the second order comes from, and what removes it (thd bench, ``signoff sim signoff/elltune.toml thd
   --corner CORNER --samples 0`` on working copies of commit 635e01a, each with the core's schematic and every
   inner net loaded by the extraction's summed wire capacitance from benches/lag_wires.inc). Loaded this way the
   schematic core reads -33.34 dBc at tt (HD2 -33.49, HD3 -48.01, code 5), within 0.11 dB of the extracted core's
   -33.44 dBc in the CI-style run of the same commit, so it stands in for the extraction. Parts of the conveyor
   were then replaced by ideal current-controlled sources driven from a 0 V probe in Q1's collector:

   - the copy of I1 into Qy1 and Q3 ideal: HD2 -41.93 dBc (code 6);
   - the nMOS copy mirror ideal, fed from the pMOS copy as drawn: HD2 -38.02 dBc;
   - the pMOS copy into nid ideal, the nMOS copy mirror as drawn: HD2 -35.59 dBc;
   - the source half of z ideal (1.5 I1 into z, the pMOS output units on a fixed level): HD2 -33.80 dBc, with Q
     down from 1.43 to 1.25;
   - the copy and the source half both ideal: HD2 -42.44 dBc.

   The measured cause is the late copy of I1: it carries 8.4 dB of HD2 at tt, about 4.5 dB of it in the nMOS copy
   mirror on nid and 2.1 dB in the pMOS copy, while the two halves of z out of step carry under 0.5 dB. The
   follower of attempt 4 with the wire loads reads HD2 -36.31 dBc at tt and -33.49 dBc at slow_cold (code 8), short
   of the ideal nMOS copy because nid keeps its own wire and drain capacitance on the slow diode. The copy's pole
   therefore needs more current as well. IB was raised 1.8 times by taking iref in five DAC units instead of
   nine, with C1 and C2 scaled by 1.8 and the follower kept:

   - C1/C2 as now: -40.51 / -37.82 / -42.56 dBc at tt (code 6) / slow_cold (code 9) / fast_hot (code 4), Q 1.22,
     1.20 and 1.24, below the 1.41 that C1/C2 is trimmed to;
   - C1 raised and C2 lowered by 1.156 for Q near 1.41: -41.10 dBc at tt (HD2 -41.38, Q 1.45) and -38.23 dBc at
     slow_cold (HD2 -38.45, Q 1.42), 2.2 dB inside the limit on the loaded schematic;
   - the same scale without the follower, C1/C2 as now: -37.76 and -36.15 dBc at tt and slow_cold.

   The scaled design is not yet a design. With the core's 100 kohm source degeneration unchanged, the codes bench
   lost its operating point at slow_cold from code 13 (IB 3.04 uA at code 12), and at fast_hot IB flattened above
   code 12 (5.26 to 5.63 uA for codes 12 to 15, with C1/C2 trimmed for Q), although the window there still read
   3.38 to 8.26 MHz with steps under 14.1%. Scaling needs the IB-line degeneration cut by 1.8, the DAC's offset and Ilsb cut again for the
   1 kohm source, and the core redrawn with the follower, so it was not kept; the row stays in the pending list.
   A first try at that degeneration, each IB-line and nbd/e1 rppd of the core doubled in parallel (half the
   resistance) with C1/C2 trimmed, kept IB in line up to code 15 at fast_hot (6.07 uA, window 3.39 to 9.39 MHz,
   steps under 14.1%) and read -41.68 and -38.93 dBc at tt (code 6) and slow_cold (code 9). The codes bench still
   lost its operating point at tt from code 15 and at slow_cold from code 12. At slow_cold and code 12 a plain op
   deck with the sign-off's header converges by direct Newton (IB 3.04 uA) and fails, as in the bench, with the
   sign-off's noopiter. Its operating point shows the follower's cost: nid stands two Vgs up, at 2.13 V, and the
   pMOS copy cascode xcasc_copy keeps 37 mV between zi (2.17 V) and nid, so it runs in triode. With that cascode
   taken out (zi tied to nid), THD read -41.69, -39.51 and -43.67 dBc at tt, slow_cold and fast_hot, but the codes
   bench lost the same codes. It lost them too without the follower (IB scaled, degeneration halved), and at
   slow_cold from code 13 with the degeneration as drawn, so the loss comes with the larger IB, not with the
   follower. In the slow_cold, code 12 operating point above, the top cascode xcasc_p keeps 80 mV (sp 2.02 V against
   p 1.94 V): vcasp stays two Vsg of a fixed nad current under vdd (0.64 V), while the cascode's own Vsg grows with
   2 IB. That squeeze is not the whole cause, though. With the top cascodes of p, t and nbd taken out as well (each
   source tied to its node), slow_cold still lost its operating point from code 13 and tt at code 15, while THD at
   slow_cold read -39.56 dBc and fast_hot kept every code (3.38 to 9.41 MHz, Q 1.40 to 1.50). Every node of the
   failing runs reads NaN after the fallbacks, so these runs do not name the first device that fails. The stack
   budget has to be redone for the larger IB, and that element found, before the scale is tried again.

The thd bench itself read about 0.2 dB high. It forced 2 ns steps from 4 us, where its kept window begins, so the
output was still settling from the 20 ns solution during the first half microsecond of the window. With the
harmonics taken out, the rest of the record stood at -30 dBc in the first period and -55 dBc in the last. A copy
of the deck that starts the fine steps at 3 us read -33.46 dBc at tt (HD2 -33.59, HD3 -48.61) against -33.28 (HD2
-33.44, HD3 -47.96), with the rest under -98 dBc (thd bench at tt, working tree of commit 84f98e0). The bench now
starts its fine steps 1 us before the window. The tran bench forces its steps the same way, but there the early
start moved selectivity at tt only from 14.315 to 14.283 dB (commit e7025eb), so that bench was left as it is.

Operating point of the mismatch samples on the extracted core
-------------------------------------------------------------

With the extracted core, sample 4 of the codes bench at tt lost its operating point. gmin and source stepping
ended with NaN on every node (ngspice's VBIC temperature limiter reported a NaN first), the trouble report named
the single npn of the PTAT core (xq1), and each code's transient fallback ran until the 30 minute time-out. Plain
ngspice op runs of the failing samples at code 0, outside CI, and codes runs with 10 samples at tt tried these in
turn:

1. selft=0 on every extracted npn13G2 (the extraction drops it), selft=1 on every npn, and the 34 extracted dummy
   npn13G2 (all pins on vss) removed, on sample 6 of a working copy with smaller mirrors: it failed each time.
2. rshunt = 1e12 (1 Tohm from every node to ground) in the sign-off options: samples 4 and 6 converged, and IB moved
   by 0.053% at every code (codes bench at tt with and without it), but sample 9 lost its operating point.
3. rshunt = 1e12 with gmin = 1e-10, which converged sample 9 alone: samples 4 and 8 lost their operating points.
   Sample 8 converged without noopiter, sample 4 did not.
4. An operating-point guess (.nodeset) on the three PTAT emitter nodes, one Vbe below vdd, with the sign-off options
   unchanged: sample 4 converged at every code, but sample 2 lost its operating point.

5. The klu solver in the sign-off options, which found sample 4 in a plain op run: the codes bench with 10 samples
   at tt (commit de755d4) then lost samples 1 and 5 to 10, with singular-matrix warnings on inner nodes.

Each change moved the loss to other draws, about one sample in ten each time, and which device first gives the NaN
was not found. With the shorter vk1 resistor of the next section, samples 4 and 6 at tt are lost at code 0 (codes
bench with 10 samples at tt, commit ad78795). Traces of the dynamic gmin stepping (ngdebug) in plain op runs at code 0, outside CI, show two separate
troubles:

- The failing draws break at the very first step, a diagonal gmin near 1e-3 S. That step gives NaN (the VBIC
  temperature limiter reports it, with e1 of the PTAT core named), and after it every fallback fails at once, even
  source stepping at 0% supply, so the NaN seems to stay in the simulator's state. The extraction drops the
  schematic's selft=0, so the extracted npn13G2 run with self-heating. With selft=0 set again on all 92 extracted
  npn13G2 of a copy (a diagnostic only, since signoff writes that netlist), the NaN message is gone and sample 4
  converges, but sample 6 reaches a turning point of the gmin path at 1.83e-3 S.
- A converging op at tt spends about 30 of its 66 gmin steps creeping near 7.3e-8 S. Op runs with rshunt at 13 and
  14.5 Mohm, which stand in for that diagonal gmin, give two states with the integrator nodes na and nb, both
  buffers' ea and nid of CFA2 about 1 V apart, and on sample 4 a false state with the DAC's gate line at 0.1 V and
  IB near 2.5 uA at code 0. This crossing costs most of the op time but was not seen to fail.

Other homotopies fail outright: gminsteps=0 (source stepping alone) meets a singular matrix at the inner nodes of
the extracted dummy npn13G2, whose pins are all on vss, and gminsteps=100 (fixed gmin steps) loses all ten samples.
A .nodeset of 87 nodes outside the core, taken from the nominal solution at code 0, converged 9 of 10 samples and
lost sample 6. The sign-off keeps noopiter alone, with which samples 4 and 6 at tt are lost (CI run of commit
255cd03), and the q mismatch rows stay in the pending list with the figures of the other eight samples. The codes and edge benches now end their sweep at the
first code without a live bias, so a lost sample fails its run in minutes instead of running into the time-out.
The next section gives the cause and the circuit fix.

Operating point of the mismatch samples, cause found
----------------------------------------------------

The losses of the section above were traced on plain op decks outside CI, built from the run folders of
``signoff sim signoff/elltune.toml codes --corner tt --samples 10`` (extracted core, commit 48bc72f) with the
sign-off options. Of seeds 1 to 30 at tt and code 0, seeds 4, 6 and 23 lost the operating point, the same draws
that the codes and offset benches had lost.

- The NaN message is not the failure. "The temperature limiting function received NaN" appears in the first
  dynamic gmin step (1e-3 S) of every run, the converging ones too. It comes from the extracted npn13G2, which run
  with the kit's self-heating: with self-heating left on any one group of the core's npn13G2 and off on the rest
  the message appears, and with it off on all of them it does not (nominal tt, code 0). ngspice names the first
  node of the matrix (xbias.e1) in its NaN warnings, whichever device made the NaN.
- The failures are turning points of the gmin path, at two places. With ngspice's debug trace, sample 6
  (self-heating off on a copy) and sample 4 (as extracted) both creep to a gmin of 1.83 and 1.74 mS and stop
  there, and the last step then diverges. Op runs of sample 6 with rshunt from 300 to 800 ohm, which load every
  node as that gmin does, show why: e1 of the PTAT core sits near 1.4 V, so the single npn Q1, whose collector and
  base are on vdd, carries about 2.5 mA at a Vbe near 1.9 V. That is far outside the region its model describes,
  and nothing but gmin limits the current, because the pMOS below e1 drains into nodes that gmin holds near 0 V.
- With that mended, slow_cold lost the operating point at code 11 in the noise bench's code search, and at 85 C,
  3.0 V in a drift run. The trace of code 11 stops near 98 nS of gmin. Op runs with rshunt from 5 to 15 Mohm show
  the node that turns: k, the start-up sense node of the PTAT block, drops from 0.64 V to 28 mV between 10 and
  10.5 Mohm, while the cascode line vcas jumps by 0.13 V. The two 0.3 by 10 um pMOS that pull k up carry only 30
  to 330 nA in operation, so at 0.1 uS the gmin on k is as strong as its pull-up, and the start-up rests half on.

Fix, in ptat_bias only:

1. The npn of the PTAT core hang from a node top, fed from vdd through one 6 kohm rppd. At 2 mS of gmin the
   resistor limits the eleven units to about 0.4 mA together, and the drop at the operating point (40 to 60 mV)
   is common to every branch, so delta Vbe and IB keep their values (IB within 0.04% at every corner).
2. A 150 fF cap_cmim ties top to vdd for fast supply edges.
3. The start-up pull-up devices are 4 um long instead of 10 um. They carry 70 to 790 nA once the core runs, and k
   stays at 0.7 to 6.9 mV at the three corners (code 15), so the start-up switch is still off and IB is unchanged
   in every digit printed.

The resistor's value was found by trial, because the 1 ms ramp turned out to be a second constraint. When IB
arrives during the ramp (vdd near 1.92 V at slow_cold) both conveyors snap on within a microsecond, and ngspice
sometimes stops there with "Timestep too small" in an npn13G2 of the core. Which values survive that does not
follow the resistance in order. Each was run on a plain copy of the startup deck, outside CI:

- 10 kohm: every op case below converged, but the startup and soa benches at slow_cold stopped at 0.65 ms. With
  the capacitor they finished at slow_cold, but stopped at the crossing of slow transistors with fast passives
  (sweeps/crossings.toml), with a capacitor of 1 pF as well.
- 5 kohm with the capacitor stopped at that crossing too. 3 kohm, with or without the capacitor, finished there,
  but lost the operating point at tt, 85 C, 3.0 V and code 0 in the last step, where gmin is removed.
- 6 kohm with the capacitor finished the startup and soa ramps at the three locked corners and the startup ramp
  at every crossing, and converged every op case below. The soa ramp at the crossing of slow transistors with fast
  passives still stopped at 0.64 ms (Crossings of the specification's ranges), and that case stands in the pending
  list.

On the plain op decks with the kept design every case converged without a transient fallback: 60 tt mismatch
runs (seeds 1 to 30, codes 0 and 15), 20 at slow_cold and 20 at fast_hot (seeds 1 to 10, codes 0 and 15), the 16
codes at slow_cold and at fast_hot, and codes 0, 5 and 15 at the four temperature and supply ends of the drift row on each process
corner (36 runs). With 10 kohm and the 10 um pull-ups, slow_cold code 11 still failed on the same deck, and with
the 4 um pull-ups it converged. The sign-off figures are in the README.

No simulator option was changed. The NaN message of the first gmin step stays, because the extraction cannot
carry the schematic's selft=0, and every run recovers from it.

The whole sign-off of the kept design (CI-style run of commit d5cdaeb on a clean clone) still lost one sample:
sample 2 at tt, code 9, in the codes bench, while the op decks above had checked the mismatch samples at codes 0
and 15 only. Its trace shows a third place. Dynamic gmin stepping reaches 1e-12 S with every step converged, and
the last step, which removes gmin, meets a singular matrix at the inner emitter and base nodes of the core's
dummy npn13G2 (X114, X143 and X144 of the extraction, every pin on vss). With self-heating off on the 34 dummies
alone, a diagnostic copy that keeps every mismatch draw, the same case converges with the same IB. A likely
reason, not shown, is that a dummy with every pin on vss carries no current, so its inner nodes are held only by
its junctions at zero bias. The mend most likely belongs in the layout, with dummies that do not extract as
self-heating devices at zero bias. The section "Shorted dummies under self-heating" tries it.

The PTAT pair as 8 against 64 units was tried twice more on top of these changes, on the plain op decks:

4. The same topology (Q1 and its two copies 8 units each, Q2 64 units, all hanging from top), with the first
   change only: 16 of seeds 1 to 30 at tt lost the operating point at code 0, with a turning point near 64 nS and
   NaN after it. A likely reason, not shown, is that the diagonal gmin on the internal nodes of 88 devices that
   sit 2 to 3 V above vss leaks tens of microamps against a 2 uA core.
5. The arrays moved to the bottom (emitters on vss, 8 and 64 units), an nMOS pair of 400 um2 a side on e1 and on
   the PTAT resistor, and a pMOS mirror above with two more copies for the output reference and the cascode line.
   With the 10 um pull-ups, 60 of 60 runs at tt converged (seeds 1 to 30, codes 0 and 15) and the block alone
   spread iref by 2.1% against 6.2% (40 seeds), but at slow_cold 30 of 60 runs lost the operating point. With the
   4 um pull-ups, 9 of 20 runs at slow_cold (seeds 1 to 10, codes 0 and 15) still lost it.

The pair stays one unit against eight, and the pending list keeps it open with these attempts.

Collector-emitter voltage before the bias arrives
-------------------------------------------------

The crossings run of commit a326acb gave npn_vce 1.513 V at slow_cold on the extracted core (1.511 V at ss with
fast passives), against 1.5, on Q1 of CFA1 (collector kc, emitter on x) during the 1 us supply ramp. Copies of the
soa deck at slow_cold that write the waveforms (plain ngspice, outside CI) showed the cause. The ia lines come up
within 2 us of the ramp, but IB from the DAC and vcm from vcm_ref arrive only 9 to 12 us later, because both slew
2 pF gate-filter capacitors with the start-up currents. In between, y and x of CFA1 sit near 0 V and Qg is off, so
its Vbe no longer cancels that of QC: vk1 stands a Vbe plus the PTAT drop above vss, and kc follows at 1.51 V over
an x that is still at 0 V. Q1 carries no current then. Three changes were tried on those copies:

1. The DAC gate-filter capacitor cut from 2 to 0.5 pF: IB arrives 2.4 us earlier, and the peak is 1.508 V.
2. The DAC and vcm_ref gate-filter capacitors both cut to 0.5 pF: 1.566 V, because vcm, and vk1 with it, then rises
   before IB lets x follow y.
3. The vcm_ref capacitor alone cut to 0.5 pF: 1.670 V.

Fix: the rppd that sets the PTAT drop of vk1 above y is 16% shorter (5.24 um at 27 bends, from 6.235 um), which
lowers kc by about 60 mV in every state. The soa bench at slow_cold on the redrawn, extracted core gives 1.461 V
(``signoff sim signoff/elltune.toml soa --corner slow_cold``, commit ad78795). In the settled state kc of CFA1 at
slow_cold falls from 1.620 to 1.562 V and Q1's Vce from 0.423 to 0.365 V (the waveform copies). THD at slow_cold
stays at -31.7 dBc and Q at 1.363 to 1.384 (thd and codes benches at slow_cold, same commit).



Planted layout fault without an operating point
-----------------------------------------------

After the vk1 drop was shortened, the CI run of commit 0286be5 failed its fault check: the core patched with the
first form of the layout fault (zd's lane beyond the array and the line looped round the south and up the east edge,
59.4 fF) lost its operating point at slow_cold, code 12, so q_high gave no value there, and signoff requires a row
to go from pass to fail. The patched core was then run with the codes bench at slow_cold (plain reset at each code)
in five loop routings, outside CI: on Metal2 and Metal3 as before, on Metal3 alone, on Metal2 alone, 1 um further
south, and with the lane 4 um further west. Each lost code 12, while the lane alone (at x = -2.1, -6.1 and
-10.1 um) converged but lifted Q at fast_hot only to 1.594 to 1.599. A DC operating point does not see capacitance, so the loss most likely follows the
matrix order that the extra nets give, as in the mismatch samples above.

Fix: the fault keeps the lane and leaves a stub of zd round the south of the core, ending beyond the east edge
instead of rising to the r6 track. It extracts at 53.8 fF, converges at every code of the three corners and gives
q_max 1.548, 1.596 and 1.676 at slow_cold, tt and fast_hot (codes bench, patched commit aa2f4f1). Reverting the
shorter vk1 drop was not an option, because it would make the design weaker so that the fault gets caught.


Shorted dummies under self-heating
----------------------------------

Sample 2 of the codes bench at tt, code 9, was lost at the inner nodes of the dummy npn13G2 that ring the core's
npn array (previous sections). Two ties of the dummies were tried on the plain op decks and in the codes bench,
outside CI, on the working tree of commit 5775a2c:

1. Collector on vdd, base and emitter on vss. The lost case converged with the same IB, and so did 160 op runs at
   tt (codes 0 to 15, seeds 1 to 10) and the 96 runs of the earlier set (tt seeds 1 to 30 and fast_hot seeds 1 to
   10 at codes 0 and 15, the 16 fast_hot codes). It was not drawn, because each dummy would then hold 3.0 to 3.6 V
   from collector to emitter, far over the 1.5 V of the npn_vce row.
2. Every pin on vdd, joined on Metal1 and brought to vdd on the row bands and on two Metal2 straps along the side
   columns. DRC and LVS passed. Sample 2 converged, but the codes bench at tt with 10 samples then lost sample 10
   at code 0, with the same NaN message in the first gmin step and a singular matrix at the inner nodes of dummies
   X135 and X117. The drawing was taken back.

The weakness is therefore the dummy itself and not its tie. Its four pins share one net, so its inner nodes carry no
current, and the kit's self-heating node of every such device starts from the junction guess of the first gmin
step. Which sample meets it moves with any change of the matrix. The schematic sets selft=0 on every npn13G2, which
an extraction cannot carry, and LVS drops the dummies as shorted devices.

The mend gives each dummy a junction in reverse, so that its inner nodes are held by a real bias. Four nets were
tried for the collectors, with base and emitter on the ring as before, each drawn and extracted and run in the codes
bench at tt with 10 mismatch samples (`signoff sim signoff/elltune.toml codes --corner tt --samples 10`, working
trees of commits 84f98e0 and 8a98982) and in the soa bench at slow_cold and at the crossing of slow transistors with
fast passives (sweeps/crossings.toml):

3. Collectors on t2, the diode node of QA in the translinear loop, about 0.75 V. All 10 samples kept their
   operating point at all 16 codes, but Q at tt rose from 1.373 to 1.403 to 1.461 to 1.490 and the samples reached
   1.682 against 1.6215 (sample 9). The nominal code moved from 5 to 6 and the peak gain from 3.85 to 4.29 dB. The
   collector and substrate junctions of the 34 dummies load t2, whose only hold is 1/gm of QA, so the loop gains a
   pole that adds phase at f0 at every code alike. That run changed nothing but the collector net, so the rise in Q
   is that load.
4. Collectors on nad, the gate line of the nMOS sinks, about 1 V. All 10 samples kept their operating point, with Q
   1.276 to 1.569 over the samples and 1.373 to 1.403 at tt. But npn_vce at slow_cold rose from 1.461 V (Q1 of
   CFA1) to 1.487 V on Q3 during the 1 us ramp, and at the crossing to 1.611 V, where commit 84f98e0 gave 1.461 V.
   The ring's capacitance on nad holds back the sinks that nad gates, vcasp among them, so the t source and Q3 come
   up late while vrail is already up. The tie was taken back.
5. Collectors on rnd, the 0.1 V source of the nad diode. The samples converged (Q 1.282 to 1.572) and the fast ramp
   gave 1.462 V again, but the 1 ms ramp of the soa bench at slow_cold now stopped at 0.646 ms with "Timestep too
   small" in the CFA2 buffer, the event that the crossing already showed (pending list), so the locked npn_vce row
   lost its figure. It was not kept.
6. Collectors on a net of their own, dum, which feeds nothing. Two dummies at opposite corners of the ring are
   diode connected and hold dum one Vbe up, fed by a 1 by 3 um pMOS on the ib line, about a third of an ib unit.
   DRC, LVS and the extraction pass. All 10 samples kept their operating point at all 16 codes, with no transient
   fallback. Q at tt spans 1.379 to 1.403, the centre is 4.821 MHz at code 5 and the design gain is met within
   0.012 dB. Q over the samples spans 1.307 to 1.568 against 1.1985 to 1.6215; the new devices take their own
   random draws, so the samples are not those of the earlier tries. npn_vce at slow_cold is 1.463 V and the fast
   ramp at the crossing 1.462 V, both on Q1 again.

The dummies stay on dum, and the quiet-dummies run that stood in for the q mismatch rows is removed.


Model against the transistors
-----------------------------

The first form of the Verilog-A model took Rx as VT/2IB, one fixed tau_p for the z mirror and no copy lag (model
bench, working tree of commit 14f4ed8, with tau_p fitted at the nominal code). The model's Q was 10.8% low at tt,
12.4% low at slow_cold and 15.8% high at fast_hot, and its f0 3.0% low at fast_hot, code 15. The transistors' alpha
lag falls from about 7 ns at code 0 to 3 ns at code 15, so one fixed lag gave the model a Q that ran from 1.24 to
1.51 over the codes against a flat 1.38 to 1.39.

Fix, in three steps on the same bench:

1. Every lag is tau + q/IB, fitted over codes 0, nominal and 15, and the loop bias kloop = VT/(2 IB Rx) takes the
   core's Rx, which reads 3.1 to 3.7% above VT/2IB. The model's f0 then read 2.0 to 2.2% low and its Q up to 5.0%
   high at tt.
2. beta lags by its measured phase (3.5 degrees at 4.8 MHz), and the x law lags so that the x port is inductive as
   the core's is (-90 fF at tt). f0 came within -0.7 to +0.4% and Q within +0.3 to +3.3% at the three corners,
   but the model's HD2 was -47.8 dBc against the transistors' -33.4 at tt.
3. The copy lag is fitted to the transistors' HD2 by a secant on three model tones. HD2 then agrees within 0.1 dB
   and HD3 within 1.4 dB. The copy lag raises the model's alpha at f0 to the transistors' 1.512 at tt, and f0 reads
   +0.9 to +2.3% at tt, +0.8 to +2.3% at slow_cold and +0.9 to +2.6% at fast_hot. The rest comes from the droop of
   beta (1.0%) and gamma (0.3%) at f0, which a one-pole lag does not carry.

The model filter ran away at 200 mVpp in ``make model`` (tt, code 5). The model's z and w had no swing limit, and
its x halves were bounded only by the rounding of their exponent near e^8. By 0.68 us CFA1's z was driven to
-4.3 V, below vss, where the core's z stops at 0.14 V, and w followed below the core's floor of 0.815 V. CFA2's x
halves then grew to milliamps and the filter swung to 4e7 V until the time step collapsed. DC sweeps of the
extracted conveyor at tt gave the core's own limits: the sink half saturates near 34 IB, the source half's z
current stops at 200 to 203 uA whatever the code, z holds its current from 0.14 V to y + 1.2 V, and w stays
between 0.815 V and y + 0.46 V. Fix: the model bench measures these limits at each corner, and the model caps each
x half with a softplus ceiling, scales each z half with a tanh step at the ends of the z range and holds w inside
its range with softplus corners, the tops riding on y. With the same parameters, f0, Q and peak gain move by under
1 ppm and the 20 mVpp harmonics by under 1e-4 dB, and the 200 mVpp tone now completes. The transistor filter
itself stops with "Timestep too small" at 2.70 us at 200 mVpp, so that point has no transistor figure.

The model bench took about 10.6 minutes of one core at each corner (commit 8a98982), most of it in tone
transients: the transistor filter's 8 us tone, three model tones for the copy-lag secant and the model's own tone,
all for HD2 and HD3 figures that no row judges. Fix: the bench takes the committed copy lag of the model
(model/cccfa_model.spice) and keeps its measurements so that ``make model`` can fit the copy lag again, and the
tones moved to ``make model``. The conveyor decks run no separate operating point. The bench now takes 146, 239 and
147 s of one core at tt, slow_cold and fast_hot, and model_f0, model_alpha and model_q are met at every corner.
The copy lag that ``make model`` fits lies 1.7% below the committed one.

Planted layout fault without a build
------------------------------------

The CI-style run of commit 34c285e stopped with the planted layout fault not built. KLayout, drawing the patched
core, failed on "No such file or directory: /tmp/bondpad_code_pre.py" while loading the kit's cell library. The
library writes every preprocessed cell module to one fixed name in the temporary folder and deletes it after
loading, and signoff builds the layout fault and the model fault at the same time, so one run deleted the other's
file. Two clean clones drawing the core at once in a loop hit it in the first of six rounds. Fix: make layout and
make picture run KLayout with a temporary folder of its own, and the same loop then drew the core 20 times
without a failure.

Tuning window over temperature
------------------------------

The locked f0_lowest and f0_highest rows hold at each corner's process over -20 to 85 C and 3.0 to 3.6 V. With
the slow process at 85 C and 3.0 V, code 15 gave 6.954 MHz against 7, and code 0 of the fast process at -20 C and
3.6 V gave 3.482 MHz against 3.5 (``signoff sim signoff/elltune.toml codes`` at slow_cold and fast_hot with those
temperatures and supplies, and the slow_hot_low_supply corner of the crossings; extracted core, commit e5ab0a1 with
the new limits). Their ratio, 1.997, must reach 2.0 while the first code step, 14.67% with the slow process at
85 C, stays under 15%.

Cause, measured on those runs and on plain copies of the rx bench with one schematic conveyor, slow process, fed
with the IB that the DAC gives at codes 0 and 15 at each temperature:

- IB is PTAT within 0.03%: 0.6008 and 0.8502 uA at code 0, 1.9667 and 2.7814 uA at code 15, at -20 and 85 C.
- Rx is not. It rises by 1.95% at code 0 (18.69 to 19.06 kohm) and by 3.1% at code 15 (5.739 to 5.919 kohm). The
  kit's npn13G2 emission coefficient grows with temperature (nf = 1.018, tnf = 1.5e-4 per K: 1.011 at -20 C and
  1.027 at 85 C), which gives 1.6% of it at both codes. The delta Vbe of the PTAT core carries the same factor, but
  its rppd rises by 1.8% over the range (170 ppm/K), so IB stays plain PTAT instead of following nf. The rest, 0.35%
  at code 0 and 1.5% at code 15, grows with the bias; the beta of the loop npn13G2 falls from about 560 to 290.
- The copy of I1 and the 2 IB sources are not the cause. With the nMOS copy mirror ideal, or the whole copy, the Rx
  error against VT/2IB went from 3.5% at -20 C to 7.3% at 85 C at code 15 (6.7% as drawn), and with ideal 2 IB
  sources to 6.6%.
- With the 1 kohm source in series with Rx2, f0 fell by 1.49% at code 0 and 1.83% at code 15.

Attempts:

1. A PTAT resistor of zero temperature coefficient, rppd with about 7% of rhigh (-2300 ppm/K) in series, by
   analysis only: rhigh moves by 25% at the res corners against 10% for rppd, so the mix widens the process spread
   of IB by 2.1%, more than the 1.8% that the temperature range would give back.
2. The offset cut to 6.5 Ilsb with ten trim sub-units on a reference of ten, five of them on the sum, and the PTAT
   rppd 1.5% shorter (98.3 um): 3.481 MHz at code 0 (fast, -20 C, 3.6 V) and 7.042 MHz at code 15 (slow, 85 C,
   3.6 V), first step 14.88%. Two of the ten slow-process runs lost the operating point (code 5 at -20 C and 3.6 V,
   code 10 at 85 C and 3.0 V) with NaN after the first gmin step, while each of the two changes alone converged at
   all ten. A plain op deck of the first case converged without noopiter. Which device fails first was not found,
   as in "Operating point of the mismatch samples on the extracted core". Not kept.
3. The offset as 13 DAC units, 6.5 Ilsb, in place of 14 units less two trim sub-units, and the same PTAT rppd of
   98.3 um. All 15 codes runs at tt, slow_cold and fast_hot with their temperatures and supplies converged (3.484
   and 7.029 MHz at the two ends, first step 14.89%), but the whole sign-off on a working copy lost the operating
   point of mismatch sample 2 at tt in the codes and offset benches, and the 1 ms ramps of the startup and soa
   benches at slow_cold stopped at 0.645 ms with "Timestep too small" in an npn13G2 of CFA1, the event of the
   pending crossing_soa row. Not kept.
4. The offset as 13 units, the PTAT rppd as it was, and the window centred with C1 and C2 instead, each 1.5%
   smaller (3.60 and 6.23 pF). Capacitors move f0 at every code alike and leave the DC operating points alone, and
   the CI-style run of commit 2d2a869 passed with every row met but thd, the f0 mismatch rows and the stretch
   rows: 3.485 MHz at code 0 (fast, -20 C, 3.6 V), 7.035 MHz at code 15 (slow, 85 C, 3.0 V), first step 14.89%.
   But thd read -33.29, -31.72 and -34.49 dBc at tt, slow_cold and fast_hot, 0.14 to 0.15 dB worse than before,
   because the code nearest 5 MHz then runs at a smaller IB and the copy of I1 lags more at the 5 MHz tone. Not
   kept, since it worsens a listed miss.
5. As attempt 3 with the PTAT rppd at 98.4 um: the soa ramp at slow_cold stopped at 0.645 ms as in attempt 3.
   Not kept.
6. As attempt 3 with the PTAT rppd at 98.2 um (IB +1.6%). On a working copy the cases that attempt 3 lost
   converged (codes at tt with samples 1 to 10 and at the three corners with their temperature and supply ends,
   offset with 30 samples, the startup and soa ramps at slow_cold), but the CI-style run of commit d8f9b8f lost the
   1 us ramp of startup_fast at slow_cold at 13 us with "Timestep too small" in the buffer of CFA2, a row met
   before. thd read -33.45, -31.89 and -34.65 dBc there. Not kept.
7. The offset as 13 units and the IB raised at the DAC outputs instead of the PTAT core, so that ia and vcm stay
   as they were: each output mirror 1.7% wider (6.1 um) on a 1.7% shorter rppd (47.2 um). The soa ramp at
   slow_cold stopped at 0.645 ms as in attempts 3 and 5. Not kept. In attempts 3, 5, 6 and 7 IB at code 15 at
   slow_cold was 1.986 to 1.991 uA, against 1.967 uA before, and the 1 ms or 1 us ramp at slow_cold stopped in
   each; with C1 and C2 alone (attempt 4, 1.958 uA) every ramp finished.
8. Kept: the offset as 13 units, half of the centring at the DAC outputs (each output 6.05 um wide on a 47.6 um
   rppd, 0.8% over half the sum) and half in C1 and C2 (each 0.7% smaller, 3.63 and 6.28 pF). IB at code 15 at
   slow_cold is 1.975 uA. On a working copy the startup, startup_fast and soa ramps finished at the three corners
   (npn_vce 1.462 V at slow_cold), code 0 of the fast process at -20 C and 3.6 V gave 3.484 MHz, code 15 of the
   slow process at 85 C and 3.0 V 7.026 MHz, the first step 14.88%, and thd -33.37, -31.79 and -34.57 dBc at tt,
   slow_cold and fast_hot, 0.07 dB from before. The whole figures are in the README, from the CI-style run named
   there.

Which DC change keeps every operating point and ramp is found by trial here, as for the PTAT feed resistor in
"Operating point of the mismatch samples, cause found"; the weakness behind it is the one recorded in the
sections on the extracted core's operating point, and it is not mended.
