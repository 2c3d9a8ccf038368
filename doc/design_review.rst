Design review of polar_pa
=========================

The plan was reviewed before any design work by reading and hand calculation only, and the first
working stage was reviewed again by rerunning its benches and a clean-clone run of CI. The later
changes of the preamplifier's bias and of how env_if runs in the walk were worked through in the
same way, by their benches at the corners (D7 and D8). Each finding
below is kept with its failing case, its severity, the fix that went into the circuit or the bench,
and the bench or run that covers it. "CI" means the bench runs in CI at all five corners with
every listed cell extracted, the carrier leaves with their wiring resistance since the review of the
drawn stage; "review run" means `make review` (schematic, results in doc/review_cases.md);
"crossings" means `make crossings` (doc/crossings.md).

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Eq. 9 with equal lengths asks for an M2 of 10 to 35 nm, below the PDK's 0.15 um. A
       minimum M2 instead has sigma(M)/M near 30%, so at +3 sigma M N reaches 1 at code 15 and
       I_1 runs away.
     - blocks
     - M = (W2/W1)/k. M2 is one 0.5 um unit of M1's own cell (M1 has nine) behind a cascode, and
       its current returns to the DAC reference through a 4:1 mirror, so M = 1/36.
     - CI: codes prints ``mn_15`` in each of its 16 mismatch samples (0.34 to 0.48 at tt), bound
       to 0.5 by a goal. fb_pair's own configuration passes DRC and LVS. Review run: M2 shifted
       by 3 sigma of its own area (46 mV) gives M N(15) of 0.505 at tt and 0.515 at ff_cold with
       no runaway (I_1(15) 432 and 478 uA, INL 0.22 and 0.33 LSB), and 0.31 the other way.
   * - R2
     - A 50% pulse of 4 mA peak gives -2.5 to -4.3 dBm after the coil, missing the -2 dBm row.
     - blocks
     - Pulse of about 8.7 mA at code 15 at tt, class C, into about 220 ohm at the drain.
     - CI: pout prints ``pulse_ma``, ``drain_mw`` and ``coil_loss_mw`` beside the load power at
       every corner.
   * - R3
     - A wide M1 near threshold makes M_O2 follow s2's lift, and at code 1 x falls below M1's
       saturation voltage.
     - blocks
     - M1 is a replica of M_O2 at the same length, finger width and current density, with a
       replica of M_O1's drop in series. M3 is 1200/0.2 um so that x stays high enough.
     - CI: pout prints vg; loop prints ``m1_margin_mv_<code>`` and the lowest over the codes,
       bound to 0 mV or more by a goal (31.7 mV at ff_cold).
   * - R4
     - A V_T offset between M1 and M_O2 bends the transfer by 0.22 to 0.35 LSB per sigma.
     - blocks
     - M1 area 0.59 um2 (nine 0.5 x 0.13 um units).
     - CI: codes runs 16 fixed-seed samples at typical. Review run: M1 shifted by 3 sigma of a
       0.27 um2 device (22.5 mV) gives 0.18 and 0.40 LSB of INL at tt, the two signs.
   * - R5
     - The drain peaks at vdd plus the swing, 1.9 to 2.0 V at ff_cold.
     - risk
     - V_GS, V_GD and V_DS of M_O1 and M_O2 each held to 1.65 V by the project's row
       ``stress``; the neutralization capacitor lets s2 follow the drain.
     - CI: pout prints each pair and ``stress_max_v`` at every corner (1.48 V at ff_cold).
   * - R6
     - At code 0 x falls to 0 V and the loop opens; upward steps slew.
     - risk
     - Keep-alive of one unit into x; I_4 = 80 uA on 3 pF (27 V/us); the walk counts a step
       only at 0.5 LSB and adds 15-0-15 and 7-8-7.
     - CI: walk prints ``settle_ns_<i>`` of the large steps against the ramp's own levels, and
       the project's row ``walk_settle`` holds the longest to 80 ns. The walk drives the DAC
       through env_if, with tx_en low in its first sample and rst_n asserted in its 15-0-15
       step, and the model bench measures vg's slew limit at every corner for the model.
   * - R7
     - With x dominant the follower pole sits at 20 to 120 MHz and the phase margin at code 15
       falls to 23 to 52 deg.
     - blocks
     - Cdec 3 pF, I_4 80 uA, M3 in weak inversion, 3 pF at x.
     - CI: loop at every corner and code, envbw at every corner. Review run: I_4 of 20 uA with
       5 pF of Cdec misses 55 deg (54.7 deg at ff_hot, 54.1 deg at ss_hot), as the review
       expected; envbw stays at 11.4 MHz or more. The case stays listed there.
   * - R8
     - Fast and hot has the least phase margin, and no corner ran there.
     - blocks
     - Corner ff_hot in the lock.
     - CI: loop runs at ff_hot.
   * - R9
     - M4 loses current as vg(15) nears the supply at ss_cold.
     - risk
     - M1 at nine fingers lowers vg(15) to 0.918 V at ss_cold; M4 is 224/0.5 um, so its
       saturation voltage is lower.
     - CI: loop prints ``m4_margin_mv_<code>`` and the lowest, bound by a goal (50 mV at ss_hot).
       lvl_shift's own row holds M4's current at 0.15 V of headroom to 60 uA or more.
   * - R10
     - The CPU time of the carrier-on transients was unknown.
     - risk
     - Time per point measured on the first typical runs and every transient sized from it.
     - The README records each bench's CPU time at tt on the extracted leaves, and the walk's
       time per point.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The walk has 17 or more up-steps, so two code steps that rise by only 0.4 LSB still leave
       15 counted steps.
     - blocks
     - ``steps_up`` counts only the 15 single-code increments of the first ramp. The 15-0-15
       steps are judged by their own settling figures and the 7-8-7 steps by ``steps_mid``.
     - The measurement test with two 0.4 LSB steps and later large steps expects 13; rows
       ``walk_settle`` and ``walk_mid`` of the project.
   * - S2
     - With M from eq. 9, beta_O2/beta_1 = 12 and I_B = 15 uA the code-15 pulse is only 2.7 mA,
       so power and linearity can't both be met.
     - blocks
     - The ratio and the unit current were chosen for the compressed pulse first
       (237/9 fingers, unit 13.6 uA), and M was then set from the measured INL.
     - CI: pout (power), codes (INL and ``mn_15``).

Findings of the review of the first working stage
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Code-15 output spread 3.6 dB over the corners (M_O2's pulse 5.6 to 8.0 mA) and the stress
       row was missed at ff_cold (1.754 V).
     - blocks
     - The pulse did follow M1 (pulse over I_1 within 3%), but I_1 ran from 299 to 414 uA. The
       DAC's mirrors are now counts of one unit with low-voltage cascodes, M2's drain is held
       near x, and a replica of M_O1's drop sits in series with M1. I_1(15) runs from 347 to
       402 uA and the pulse from 7.4 to 9.8 mA (-1.4 and +1.0 dB). Stress is met at every corner.
     - CI: pout at every corner, project row ``stress``. Crossings: pout and stress at the ten
       crossings.
   * - D2
     - vb at 0.46 to 0.65 V gave M_O2 about 216 deg of conduction: class AB.
     - risk
     - vb from a weak-inversion diode, about 0.1 V under threshold, and 300 fF of neutralization
       from the drain to s2; the coil keeps the drain slightly capacitive. Conduction 159 to
       170 deg, efficiency 25.5% at tt (21.2% before).
     - CI: pout prints ``conduction_deg`` from M_O2's channel current; the stretch row
       ``conduction`` and a goal hold it under 180 deg at every corner.
   * - D3
     - M2's drain sat 0.45 to 0.63 V above x at code 0 and 0.2 V below at code 15, so M ran from
       0.056 to 0.026; M2 4.3 mV into triode at ss_cold code 15.
     - risk
     - A 20/0.5 um cascode on M2 with its gate on vg; wide, long return-mirror units.
     - CI: loop prints ``m2_margin_mv_<code>`` and ``m2_offset_mv_<code>`` (-108 to +111 mV);
       the lowest M2 margin is bound by a goal (136 mV at ff_hot). fb_pair's own row holds M2's
       current per finger against M1's within 0.9 to 1.1.
   * - D4
     - vg(15) at ss_cold 0.932 V against vdd - 0.15 = 0.930 V, M4's margin 36 mV; M1 9.7 mV
       into triode at code 0 at ff_hot.
     - risk
     - M1 at nine fingers (vg(15) 0.918 V at ss_cold), M4 doubled, M3 1200 um wide, and a
       keep-alive of one unit.
     - CI: the lowest M1, M2, M4 and DAC-unit margins are stretch rows bound by goals at every
       corner (M1 31.7 mV at ff_cold, M4 50 mV at ss_hot).
   * - D5
     - wcs capacitors detuned the match by -0.44 dB, and the drawn drain would cost another
       0.4 dB.
     - risk
     - The coil is tuned with the extracted pa_cascode (70 fF of drain wiring) to 6.1 nH, and
       the series capacitor of 0.62 pF raises the load to about 270 ohm. The match still moves
       with the cap corners: a hand calculation of a tapped-capacitor match, which holds the load,
       gave more loss in its smaller coil than it saved, so the power margin is taken at ss_hot.
     - CI: pout at ss_hot on the extracted core (-0.75 dBm). Crossings: ff transistors with wcs
       passives and ss transistors with bcs passives.
   * - D6
     - The preamplifier draws 1.95 to 2.79 mA at the ff corners with no carrier.
     - risk
     - The PMOS is biased from a 1:20 mirror of a PMOS diode fed through 31 kohm of rppd, and
       the NMOS stays self-biased. At most 0.80 mA idle and 1.05 mA with the carrier (ff_hot),
       -0.77 dBm at ss_hot. A supply resistor (1.1 dB lost at ss_hot for 1.5 mA idle) and a
       16/40 um inverter (-1.74 dBm at ss_hot) were tried first.
     - The design notes record the preamplifier's current from a copy of the pout deck with its
       supply split, outside CI. CI: pout and loop at every corner.
   * - D7
     - With its PMOS biased from a reference, the preamplifier's idle output no longer follows
       the driven mean. With 13 kohm it sat 35 mV above that mean at ss_hot, and the step reached
       M_O1's gate through Cc and took 17 ns to settle (-0.97 dBm).
     - risk
     - 31 kohm puts the idle output on the driven mean at ss_hot. The reference diode is fed
       through rppd, so it has no zero-current state.
     - CI: pout at ss_hot (-0.77 dBm), startup (0.126 us at worst), the preamplifier's phase
       margin (89.1 deg at ss_cold). Crossings on commit 868d7fa.
   * - D8
     - env_if's gates on the kit's transistors made the walk 2.8 times slower (220 s against
       78 s for its first 300 ns at tt), about 150 CPU minutes for the walk alone (R10).
     - risk
     - env_if runs in the walk as its routed netlist in d_cosim, between bridges with the
       flip-flop's clock-to-Q time, edge and drive from the kit's Liberty; xtrtol keeps the
       walk's trtol at 7.
     - CI: the walk at every corner through env_if, with tx_en low in its first sample and rst_n
       asserted in its 15-0-15 step; the logic bench around the model in Icarus.
   * - V1
     - envbw injected its AC current on I_B, not where a code enters.
     - bench
     - AC current into x, I_B at DC.
     - CI: envbw (8.7 MHz at ff_hot, the lowest).
   * - V2
     - The walk took each step's final value from its own last 20 ns, so an unsettled step
       passed.
     - bench
     - Final value from the ramp's level for the same code; a step whose sample ends more than
       half an LSB from it takes the whole sample.
     - The measurement test with tau = 40 ns.
   * - V3
     - envbw and loop took the lowest over whatever files a glob found.
     - bench
     - The codes are named (``--codes``) and a missing file fails.
     - The measurement tests that delete a file.
   * - V4
     - INL's worst as max(residuals) and the fundamental's window on the first cycles both
       passed the tests.
     - bench
     - Tests with a downward bump, two unequal opposite bumps in both orders and a record whose
       first cycles differ; each code's last two windows of ten periods must agree within
       0.1 LSB.
     - The added measurement tests; codes records are 16 ns so that every code settles.
   * - V5
     - unittest exits 0 with no tests on this Python.
     - bench
     - ``make unit`` fails unless the log shows tests that ran.
     - CI log.
   * - V6
     - R1, R3 and R9 were marked covered by printed figures that nothing bound.
     - bench
     - Stretch rows print M N at code 15 and the lowest margins, and goals bound them.
     - signoff goals.

Findings of the review of the drawn and modelled stage
------------------------------------------------------

This review read the drawn stage of d852b08 and reran single benches at one corner, a clean-clone CI
run and a second extraction of pa_cascode with wiring resistance. E8, E9 and E11 were repaired with
the phase predistortion of the low codes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Two fault builds that both run ``make extract`` raced on one fixed file that the kit's PCell
       library writes in the temp folder, and the clean-clone CI ended SIGNOFF FAIL.
     - blocks
     - layout/core.py gives each run its own temp folder before the kit's library is imported,
       and removes it at exit.
     - tests/test_layout_race.py starts two layout runs of one leaf at once, with the kit's file
       name blocked in the shared temp folder, and expects both GDS files. CI.
   * - E2
     - No decoupling in the IP and ideal rails in every bench; with 1 nH and 0.1 ohm in each rail
       the die rail swung 599 mV peak to peak at ff_cold.
     - blocks
     - The decap leaf, 19.5 pF of cap_cmim from vdd to vss beside the carrier path, drawn and
       extracted. The bench pout_package feeds the die through the package rails.
     - CI: project rows ``pout_package`` and ``stress_package`` at every corner, and the stretch
       row ``rail_ripple`` with its goal of 100 mV.
   * - E3
     - preamp, out_match and the pad were not drawn, the extraction kept capacitance only, and
       M_O1's gate feed was one Via1 and a 0.21 um Metal1 bar.
     - blocks
     - preamp, out_match and decap are drawn and extracted. The coil is a model outside the drawn
       core that every stage bench hangs from vdd to the lx pin, and the pad is a 100 fF estimate
       on rfout. The carrier leaves are extracted with wiring resistance, which the finger merge
       keeps as one star of arms a net. M_O1's gate has a 0.41 um strap over its whole bar and via
       arrays on its feed (5.1 ohm against 19 ohm).
     - CI: pout and pout_package at ss_hot on the extracted stage, every listed cell with its own
       DRC, LVS and row, and values.csv labels no stage row schematic.
   * - E4
     - The stress row held 1.65 V and covered M_O1 and M_O2 on ideal rails only, while the kit's
       model cards flag 1.6 V; V_DB of M_O2 reached 2.30 V at ff_cold.
     - risk
     - The stress rows hold 1.6 V over V_GS, V_GD and V_DS of the preamplifier's two devices,
       M_O1 and M_O2, on ideal and on package rails. V_DB of M_O2 is printed as its own stretch
       row. It stays above 1.6 V at every corner, because sg13_lv is the only device the
       specification allows, and stands in signoff/pending.
     - CI: project rows ``stress`` and ``stress_package``, the stretch row ``vdb`` and its goal;
       the datasheet's stress table.
   * - E5
     - M N was printed as 15 I_2 / (4 I_1), but the keep-alive unit carries the returned current
       too.
     - risk
     - M N = 16 I_2 / (4 I_1) in the codes bench.
     - CI: stretch rows ``mn_15`` over the 16 samples and ``mn_15_corners`` at every corner, each
       bound by a goal of 0.5.
   * - E6
     - INL and M N were judged over the mismatch samples at tt only; INL at ss_hot was above the
       worst reported.
     - risk
     - The locked row ``inl_corners`` judges INL at every corner on nominal devices.
     - CI: ``inl`` and ``inl_corners``. ``make inl_mn`` writes the worst INL and M N over corners
       and samples together to doc/inl_mn.md.
   * - E7
     - The start-up check took its final value from the record's own last sample, so a record
       stuck at a wrong level passed, and only code 15 started up.
     - bench
     - The bench starts up at codes 0 and 15 and stores each code's operating point at the same
       corner beside the record. A record that ends outside 1% of the operating point fails.
     - CI: startup at codes 0 and 15 and the project row ``startup_op`` (half an LSB). The
       measurement test with vg stuck at 0.35 V against 0.842 V.
   * - E8
     - The model's EVM reads one sample per code, so its envelope pole and slew never enter it,
       and model_match at code 15 compares two transistor runs.
     - bench
     - The symbol stream runs through env_if into the model on the 10 MHz envelope clock, and the
       EVM is taken from 20 samples a clock, with and without the default phase words. A second
       bench, model_codes, compares the model with the whole stage at every code and on a
       carrier-on 0-to-15 step.
     - CI: project rows ``model_codes`` (0.109 dB at worst, goal 0.2 dB) and ``model_step``
       (11.5 ns at ss_hot, goal 10 ns missed there and listed in signoff/pending); the stretch row
       ``model_evm``. Tests show the EVM moving with the pole and with the slew limit.
   * - E9
     - doc/model.md quotes an earlier run and names none, and says that the carrier moves vb by at
       most 5 mV where it moves 21.5 mV at ff_hot.
     - doc
     - doc/model.md gives its figures from the clean-clone CI run of 163efd9. As F3 found, the
       21.5 mV is vb's transient in the first 20 ns under the carrier; the model_codes bench prints
       vb 250 ns after the step within -0.04 to +0.32 mV of its operating point, so the chain keeps
       the operating point and doc/model.md states the shift.
     - CI: vb_shift_mv and vb_drift_mv of model_codes at every corner.
   * - E10
     - fb_pair drew each finger of M1 and M2 as its own diffusion island, while M_O2 is drawn in
       shared-diffusion rows, so the ratio carried a diffusion-stress offset that no bench sees.
     - risk
     - M1 and M2 share one diffusion row at M_O2's finger pitch, with tied-off gates at both
       ends and between M2's drain and M1's, and M2's finger at the centre of M1's.
     - fb_pair's DRC, LVS and its ratio row.
   * - E11
     - The output network is high-pass, so H2 and H3 reach the load at -14 to -33 dBc, and
       nothing reports them.
     - risk
     - pout and pout_package print H2 and H3. ``make harmonics`` retuned the coil, the series
       capacitor and a capacitive tap at rfout; no case reaches -30 dBc on H2 while pout keeps its
       margin, so the match is kept and the datasheet gives the harmonics (design notes,
       "Harmonics at rfout and a capacitive tap").
     - CI: stretch rows ``h2`` and ``h3`` with goals of -30 dBc, missed at every corner (H2 -16.9
       to -20.0 dBc, H3 -19.9 to -23.0 dBc) and listed in signoff/pending; doc/harmonics.md.

Findings of the review of the drawn carrier path
------------------------------------------------

This review read the stage of 8c6c75a, with every listed cell drawn and extracted, by a clean-clone
CI run and single-bench reruns at one corner. Every locked row was met in the signed-off view. The
findings show that this view is the optimistic one of two that the kit allows, that the records stop
before the bias settles, and that the open stress item has a fix within the specification. F3 also
corrects E9: the 21.5 mV of vb at ff_hot is a transient of the 20 ns record, and the settled shift is
under 0.1 mV. Apart from F11 and F12, the repairs belong to the work on the drawn stage and the
assembled core, and no test covers them yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - V_DB of M_O2 was called device-limited, but the kit has an isolated p-well; with M_O2's body
       on s2 V_DB fell to 1.44 V at ff_cold for 0.05 dB at ss_hot.
     - blocks
     - Next work: M_O2 in an isolated p-well, its junctions in a subcircuit beside the netlist.
     - Not covered yet (the vdb goal in signoff/pending).
   * - F2
     - The kit's card gives a merged multi-finger device one finger's outer fringe; Magic's split
       netlist gives 0.96 dB less pout at ss_hot, more than the margin, and pa_cascode's leaf row
       judges the split netlist while the stage runs the merged one.
     - blocks
     - Next work: one netlist for leaf and stage, and -2 dBm held in both device forms.
     - Not covered yet.
   * - F3
     - The stage records stop 16 to 20 ns after the carrier starts while vb relaxes over about
       40 ns; pout at ff_hot reads 0.22 dB high.
     - bench, risk
     - Next work: records that settle, checked on two windows 100 ns apart.
     - Not covered yet.
   * - F4
     - Magic's wiring resistors carry no temperature coefficient, so every corner sees 27 C wiring.
     - risk
     - Next work: each layer's coefficient, and the kit's worst-case values at the slow corners.
     - Not covered yet.
   * - F5
     - No ESD device at any pin.
     - risk
     - Next work: the kit's ESD pair on rfout in the pad model, with a clamp across the rails.
     - Not covered yet.
   * - F6
     - The drawn core is a sum of leaf boxes, some pins cannot be reached, and there is no top cell.
     - risk
     - Next work: the assembled core with its own configuration.
     - Not covered yet.
   * - F7
     - Magic gives poly no resistance, so M_O1's gate strap and poly are missing beside its feed.
     - doc
     - Next work: the strap's resistance added, or doc/extraction.md corrected for gates.
     - Not covered yet.
   * - F8
     - The wiring between the leaves is absent except on lx, vg and x.
     - risk
     - Next work: carried by the assembled core's extraction.
     - Not covered yet.
   * - F9
     - polar_meas.py startup takes the LSB's magnitude, so a falling operating point passes.
     - bench
     - Next work: fail unless vg's operating point rises with the code.
     - Not covered yet.
   * - F10
     - The pa_cascode leaf bench loads the pair with another coil and no pad.
     - bench
     - Next work: the leaf bench includes the coil model and the pad.
     - Not covered yet.
   * - F11
     - Documents quote figures that the run behind them does not give, and the datasheet names a
       machine path as its run folder.
     - doc
     - The datasheet's generated parts name the run folder as the project names it, its pin table
       says which benches drive d0..d3 with edges, and its stress and package tables are
       generated from the run. The other documents' figures belong to the next work.
     - tools/datasheet.py and its tests; partly covered.
   * - F12
     - signoff/pending had no line for the phase predistortion of the low codes.
     - doc
     - The predistortion is built (env_if's phase table, the codes bench's words, the walk's phase
       source and the model's stream through env_if).
     - CI: the project row ``ampm_pd`` and its goal, the logic bench.
   * - F13
     - I_B is an ideal current source with 50 ohm in series.
     - minor
     - Next work: a source with a finite output resistance.
     - Not covered yet.

Findings of the review of the plan's next steps
-----------------------------------------------

The plan's parts after the predistortion (M_O2 in an isolated p-well, the conservative view of
output power, settled records, the assembled core and power-down) were read against the
specification before any of them was built. Each fix goes into the work that builds the part, and
no test covers them yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A stage that just meets a -1 dBm signed-off target at ss_hot gives -2.08 dBm in the
       conservative view, and a switch in the preamplifier's supply costs about 6 mV of M_O1's
       drive per ohm.
     - blocks
     - The goal set in the conservative view; no switch in the preamplifier's carrier path.
     - Not covered yet.
   * - G2
     - The well's junctions inside ip/polar_pa.spice would break an assembled core's LVS.
     - blocks
     - The junctions in a subcircuit of their own beside the netlist.
     - Not covered yet.
   * - G3
     - With M_O2's body on s2 and M1's on vss, M1's threshold sits 20 to 45 mV above M_O2's.
     - blocks
     - fb_pair in an isolated p-well too, or the tracking shown held.
     - Not covered yet.
   * - G4
     - A short low pulse on pa_on between envelope edges pulls vg and vb down while ready stays
       high, and the wake at code 0 takes 0.35 to 1.7 us.
     - blocks
     - pa_on low clears the counter and ready at once; the keep-alive sized for the wake.
     - Not covered yet.
   * - G5
     - A wake after every reset in the walk would add at least 2.5 us of carrier-on transient a
       corner.
     - budget
     - The wake judged on its own short bench.
     - Not covered yet.
   * - G6
     - The well's junction on s2 is charged every cycle and puts a pole near 4.5 GHz at code 1.
     - risk
     - The loss budgeted, and the well fed through a high-value resistor.
     - Not covered yet.
