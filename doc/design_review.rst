Design review
=============

The plan was reviewed before any circuit was designed, and a second reading of the plan followed. Each finding below
names the failing case, its severity, the fix that the design carries and the test or run that covers it. Rows are
named in the sign-off configuration (``signoff/elltune.toml`` and the locked limits it includes).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 33 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow_cold, code 15 and 3.0 V a loop with four stacked junctions needs 3.04 V before any current source.
     - blocks the design
     - Only Q1 stacks between x and its collector cascode. The second junction of the source half (Qy) sits on the
       y side and carries a mirrored copy of I1, and the sink half is a translinear inverter to vss, so no branch
       holds more than two junctions. vcm is a fixed 1.15 V reference. The stack table is in the stack budget.
     - stack bench at slow_cold and fast_hot; codes (f0_highest, q_low, q_high) and drift at every corner
   * - R2
     - z mirrors sized for 1% alpha put their pole near 5 f0, and Q rises to 2 to 4.
     - blocks the design
     - The z mirror uses 2 um by 1 um sg13_hv pMOS units and the I1 copies 2 um by 4 um nMOS, the z sink is three
       quads of unit npn13G2 against the two of Q2. The excess phase of this path lifts Q, so C1/C2 = 0.58 at
       22.8 pF^2 sets the first-order Q near 1.08 and Q is 1.41 at tt and the nominal code on the extracted core
       (CI-style run of commit a45c096).
     - q_low, q_high, q_low_mismatch, q_high_mismatch, cfa_overshoot
   * - R3
     - The one-junction law gives HD3 near -33 dBc with 16 mV across x at -20 C.
     - blocks the design at -20 C
     - The two-junction law 4 IB sinh(v/2VT) is kept, realised by the mirrored copy of I1 through Qy and by the
       inverter I2 = (2 IB)^2 / I1.
     - thd and thd_stretch at every corner
   * - R4
     - The DAC law gave 1.886 uA at code 15 and 6.81 MHz at slow_cold.
     - costs f0_highest
     - IB = Ilsb (6.5 + code) with Ilsb = iref/9 (111 nA), centred from simulated corner values over the
       temperature and supply ranges (Design failures, "Tuning window after the IB scaling" and "Tuning window
       over temperature").
     - f0_lowest, f0_highest, code_step at every corner
   * - R5
     - Signal current through the vcm pin enters the transfer function (Q 0.95, f0 off by 7.5%).
     - costs q_low and gain_typical
     - vcm feeds only y1. Every bench returns source and load to an ideal copy of vcm.
     - vcm_isolation (v(vcm)/v(in) at f0 at most 1%)
   * - R6
     - With unfiltered bias the output noise sums to about 205 uVrms at fast_hot.
     - costs the noise row
     - Bias lines are RC-filtered below 0.5 MHz and bias mirrors are degenerated with rppd in the bias blocks.
     - noise at every corner
   * - R7
     - A PTAT npn under a cascoded pMOS mirror sees 1.68 V Vce at 3.6 V.
     - costs margin, invisible to the locked rows
     - Every npn collector is diode-connected or fed from an nMOS cascode or follower whose gate is a
       vss-referred Vbe plus a PTAT drop, so no Vce follows vdd.
     - npn_vce (soa bench, every corner), with the count of ngspice SOA warnings
   * - R8
     - A 1 ms ramp at a 1 ns step ceiling takes 3 to 18 minutes a run.
     - costs CI time
     - startup and soa take 500 ns steps on their 1 ms ramps. Other transients start from the operating point with
       no ramp and force 2 ns steps only in the measuring window, and save only the nodes they measure.
     - CI wall time and the bench times in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 33 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The tuning window leaves about 2% margin at each end, and the plan's alpha sigma of 3 to 4% gives an f0 sigma
       of 2 to 3%, so about one die in five misses f0_highest at slow_cold or f0_lowest at fast_hot.
     - costs yield
     - Held open. The first cut has the plan's small z mirrors, and the kit's npn13G2 mismatch model draws 10%
       of Is for every device whatever its size, so sigma f0 is larger than the plan assumed.
     - f0_lowest_mismatch (fast_hot) and f0_highest_mismatch (slow_cold), 10 samples each
   * - S2
     - A bias stuck at a fraction of its value after the slow ramp passes startup_bias (0.1 uA) and
       startup_settling, which compares the bias with its own final value.
     - hides a start-up fault
     - The startup bench compares the bias after the 1 ms ramp with the operating point at the same corner and
       checks that the output has settled to vcm.
     - startup_bias_level (within 5%), startup_output (at most 10 mV)
   * - S3
     - Nothing makes the binding rows run on the extracted core, so a layout that lowers the z-mirror pole can lift
       Q past 1.62 with every schematic row met.
     - hides a layout fault
     - Not built yet. Once the core is drawn, cccfa gets its layout key in the sign-off configuration, every
       whole-filter bench instantiates the extracted netlist twice and fails if it is missing, and the core gets its
       own configuration of kind analog.
     - listed in the pending file until the core is drawn

Review of the first cut
-----------------------

The first cut was read again with its CI run and three single-bench runs. Each finding below names its fix and
the run that covers it. Rows still open are listed in the pending file.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 33 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At slow_cold the operating point failed at 9 of 16 codes, and the transient fallback left IB dead.
     - blocks the corners
     - The gate-line filters of tune_dac, vcm_ref and ptat_bias use long MOS in triode instead of rppd, whose
       middle node carried no DC current (Design failures, both sections on the operating point). ngspice runs
       with noopiter. Benches that rest on an operating point print IB and refuse a transient fallback.
     - codes, drift and tran at slow_cold, every mismatch row
   * - F2
     - Q is 1.47 to 1.49 at every corner against the 1.41 centre, so mismatch leaves through the top.
     - costs q_high_mismatch
     - C1/C2 trimmed to 0.58 on the extracted core, so that Q at tt and the nominal code is 1.41. The design gain
       is taken from the same run.
     - q_low, q_high and both q mismatch rows, on the extracted core
   * - F3
     - Single npn13G2 instances spread Rx and alpha by several percent.
     - costs every mismatch row
     - Every loop junction and the x and z sinks are quads of unit instances, drawn common-centroid. The bias
       mirrors stand on rppd, and the z and copy mirrors are enlarged to 2 and 8 um2 (degenerating them made Q
       follow the code). The PTAT pair as 8 against 64 units lost the operating point of mismatch samples and is
       still open (Design failures, "PTAT pair in 16 and 64 units"). 30 samples at tt give sigma alpha 2.6%,
       Rx 7.7% and IB 7.1% (Mismatch record, commit b7375c0).
     - q mismatch rows, offset_stretch, Mismatch record
   * - F4
     - 213 uVrms at fast_hot against 200.
     - costs the noise row
     - The buffer bias units stand on rppd and IB, C1 and C2 are scaled together by 11/9 (Ilsb 111 nA). The five
       largest sources at fast_hot are listed in the Output noise document.
     - noise at every corner
   * - F5
     - Qa of the CFA1 buffer reaches 1.72 V during the 1 us ramp at fast_hot.
     - costs npn_vce
     - Closed before the quads (CI run of commit d496710, 1.42 to 1.46 V). On the extracted core Q1 of CFA1
       reached 1.513 V at slow_cold during the same ramp (crossings run of commit a326acb), while IB and vcm were
       still off and x sat at 0 V. The rppd of the vk1 PTAT drop is 16% shorter, which gives 1.461 V there
       (soa bench at slow_cold, commit ad78795; Design failures, "Collector-emitter voltage before the bias
       arrives").
     - npn_vce at every corner
   * - F6
     - Code 0 gives 3.49 MHz at fast_hot, 0.3% inside its limit.
     - costs yield of the code range
     - The offset is 6.5 Ilsb, set by the largest first step (14.89%, slow process), and the DAC output gain with
       the C1 C2 product centres the window over -20 to 85 C and 3.0 to 3.6 V: 3.484 MHz at code 0 (fast process,
       -20 C) and 7.026 MHz at code 15 (slow process, 85 C) on the extracted core (CI-style run of commit a45c096).
     - f0_lowest, f0_highest, code_step at every corner
   * - F7
     - startup_settling reads 0 us because the bias tracks the 1 ms ramp.
     - hides a start-up fault
     - Project row startup_fast: from the end of a 1 us ramp until IB stays within 2% of its final value.
     - startup_fast at every corner
   * - F8
     - With z at 20 fF and x tied to w the conveyor oscillates.
     - unknown stability margin
     - The smallest z capacitance for which the follower overshoots by less than 15% and does not oscillate is
       recorded at tt, slow_cold and fast_hot (Follower stability): 1.41, 1.41 and 1.54 pF on the extracted
       core. At 20 fF it oscillates near 26 MHz, not near 1.4 MHz.
     - stability bench, ``make stability``
   * - F9
     - CI took 44 minutes, mostly slow_cold runs that fell back to a transient operating point.
     - costs the CI time
     - F1, transients from the operating point, the code nearest 5 MHz found by bisection, and the f0 mismatch
       rows on the two-code edge bench. On the extracted core the CI run took 53 minutes (commit 928f948). The
       1 ms ramps now take 500 ns steps, the transient benches start their tones and steps near t = 0, and their
       windows take 2 ns steps, so the CI run of commit 255cd03 took 24.9 minutes.
     - CI wall time, the bench times in the README
   * - F10
     - The step time and the nominal code stood in two or three files each, and the blocks are written in two
       styles.
     - costs upkeep
     - The decks print step_time_us, nominal_code and ramp_end_us, and the post scripts read them. Every block
       uses lowercase instance names that say what the device does, with the reason for its size beside it.
     - tests of the post checks
   * - F11
     - make typ stopped on a fresh clone because build/ did not exist.
     - the first command fails
     - Every target makes the folders it writes and draws the core it needs.
     - make typ and make tune on a fresh clone

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 33 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - codes and startup read IB inside CFA2, which the extraction renumbers.
     - blocks sign-off on the extraction
     - IB is read in the DAC's output device, and inner voltages only on nets that the extraction keeps by name.
       Every whole-filter bench was run once at tt on the extraction before the layout key landed.
     - every codes and startup row on the extracted core
   * - G2
     - The inner z-path nodes carry the excess phase, so a Q trimmed on the schematic rises when extracted.
     - costs margin on q_high
     - The floorplan puts the z-path devices beside the npn array (kc 12, zd 13, m 44, zc 32 fF extracted), and
       C1/C2 and the design gain come from the extracted core (Q 1.44 before the last trim, 1.40 after).
     - q_high and q_high_mismatch on the extracted core
   * - G3
     - A real alpha has no phase, so the model's Q would read low.
     - model records wrong
     - The model lags the copy of I1 by tau_c + q_c/IB, fitted by ``make model`` to the transistors' HD2, and
       fits the z-mirror lag tau_p + q_p/IB to the phase of alpha at the pins with that copy lag. Its Q lies
       +1.24 to +2.57% from the transistors' at codes 0, nominal and 15 at every corner (CI-style run of commit
       635e01a).
     - model_q and model_f0 at every corner, Model records
   * - G4
     - Quads give sigma Rx near 5%, QZ/Q2 spreads alpha, and the one-against-eight PTAT pair spreads IB by 5%.
     - costs the f0 mismatch rows
     - Quads in the loop and sinks. The 16 and 64 unit PTAT arrays lost the operating point in three tries and
       are open. The f0 mismatch rows stay printed as unmet with three recorded attempts.
     - q mismatch rows, f0 mismatch rows, Mismatch record
   * - G5
     - The quads and the extraction raise the CI time.
     - costs the CI time
     - As F9. Bench times recorded again on the extracted core.
     - CI wall time, the README bench table

Review of the drawn core
------------------------

The drawn and extracted core was read again with its CI run, its thd waveforms split into harmonics, and single
bench runs at a fixed code. A second reading of the revised distortion and model plan, by hand calculation, added
K1 to K4. Rows still open are listed in the pending file.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 33 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - THD is second order: HD2 -33.4, -31.9 and -34.5 dBc against HD3 -48.0, -45.4 and -50.0 dBc at tt,
       slow_cold and fast_hot, because the copy of I1 that Qy1 and Q3 carry is late.
     - fails the THD row at every corner
     - Open. The lags are measured: the copy is 17.5 degrees late at tt (11.3 of them in the nMOS copy mirror) and
       the halves of z are 15 to 18 degrees apart (Distortion record). With ideal parts in their place, the copy
       carries 8.4 dB of HD2 at tt and the halves of z under 0.5 dB (Distortion record, "Ideal parts"). A follower
       on the copy gates with IB, C1 and C2 raised 1.8 times reads -41.1 and -38.2 dBc at tt and slow_cold on the
       schematic core with the extraction's wire loads (Design failures, "Distortion of the drawn core", item 5).
       The core is not redesigned yet.
     - thd and thd_stretch at every corner, HD2 and HD3 printed, ``make lags``
   * - H2
     - Mismatch samples 4 and 6 at tt lost the operating point, so the q mismatch rows and offset_stretch gave no
       figure.
     - leaves two locked rows without a figure
     - Two turning points of the gmin path were found, at 1.8 mS (the PTAT npn, hung from vdd, carried milliamps at
       a Vbe near 1.9 V) and at 0.1 uS (the start-up sense node k, pulled up by 30 nA). The PTAT npn hang from a
       node fed through 6 kohm with 150 fF to vdd, and the pull-ups carry 70 to 790 nA. No option was changed
       (Design failures, "Operating point of the mismatch samples, cause found"). offset_stretch now gives a figure
       from all 30 samples. The last lost sample of the codes bench failed at the core's dummy npn13G2, whose pins
       all sat on vss. Their collectors now sit on a net of their own, one Vbe up, so each junction is in reverse,
       and all 10 samples keep their operating point (Design failures, "Shorted dummies under self-heating"). The PTAT pair of 8 against 64
       units was tried twice more and stays open.
     - q_low_mismatch and q_high_mismatch with 10 of 10 samples, offset_stretch with 30 of 30
   * - H3
     - The distortion attempts changed sizes without a measured cause.
     - hides the cure
     - The thd post prints thd.hd2_db and thd.hd3_db, and the Distortion record gives the harmonics and lags at
       every corner.
     - thd figures, Distortion record
   * - H4
     - A faster z path could stop the layout fault from being caught.
     - the layout fault may stop being caught
     - The core is unchanged, so the fault is checked again at every landing.
     - faults in CI
   * - H5
     - make typ ran the 16-code codes bench and then thd with its own search, 8 min 57 s on one core.
     - costs the first command
     - make typ runs the thd bench alone. It finds the code nearest 5 MHz, takes its AC response and one
       transient, and the report says beside each figure which limit it meets.
     - ``make typ`` on a fresh clone, time in the README
   * - H6
     - The R2 row named 2 um by 0.5 um units and C1/C2 = 0.83.
     - documents disagree with the design
     - R2, R4 and R8 are brought to the design as it stands.
     - reading
   * - H7
     - A code search whose step lost its operating point kept the previous code's peak.
     - a search can pick the wrong code without a word
     - The search reads IB after each step and stops with the code named when the bias is not alive, and the post
       names the search step behind any transient fallback.
     - thd, noise, tran and step at every corner, tests of the post checks
   * - K1
     - Short copies alone spread Rx by about 9.4% and push Q samples to the 1.1985 limit.
     - blocks the planned THD fix
     - Open with H1. The lag record shows short copies also lose 11% of DC copy accuracy at slow_cold.
     - thd, q mismatch rows, Mismatch record
   * - K2
     - A model that keeps I1 on time and lags only I2's path reads Q near 1.85.
     - model records wrong
     - The model lags the copy of I1 by tau_c + q_c/IB, fitted by ``make model`` to the transistors' HD2, and
       fits the z-mirror lag tau_p + q_p/IB to the phase of alpha at the pins with that copy lag. Its Q lies
       +1.24 to +2.57% from the transistors' at codes 0, nominal and 15 at every corner (CI-style run of commit
       635e01a).
     - model_q and model_f0 at every corner, Model records
   * - K3
     - The copy lag cannot be measured at the ports.
     - the copy lag cannot be measured at the ports
     - The lags are measured on the schematic conveyor loaded with the extraction's node capacitances, and the
       record says so.
     - Distortion record
   * - K4
     - Scaling IB, C1 and C2 by k holds f0 only while the 1 kohm source is small against Rx2, so the window bounds
       k near 1.8.
     - bounds the IB scaling
     - Open with H1. At k = 1.8 with the DAC's offset and Ilsb as they are, the loaded schematic core still gave
       3.38 to 8.26 MHz with steps under 14.1% at fast_hot, but IB flattened above code 12 there and slow_cold
       lost its operating point from code 13, because the core's IB degeneration was not scaled (Design failures,
       "Distortion of the drawn core", item 5). Offset and Ilsb are to be re-cut with the degeneration.
     - f0_lowest, f0_highest, code_step at every corner
   * - T1
     - Code 15, slow process, 85 C, 3.0 V: 6.954 MHz.
     - fails f0_highest
     - Offset 6.5 Ilsb, DAC outputs 0.8% up, C1, C2 0.7% down: 7.026 MHz; code 0 3.484 MHz (Design failures,
       "Tuning window over temperature").
     - f0_lowest, f0_highest, code_step_ranges
   * - D1
     - The pin tables gave no power-up order for the source and load, and no level for d3 to d0.
     - misleads a user
     - The pin tables, the npn_vce row and the stack budget name both conditions.
     - reading
