.. ============================================================================
.. design_review.rst: review findings, fixes and their planned tests
.. ============================================================================

=============
Design review
=============

1 Findings and their state
==========================

Rows R1 to R12 are the findings of the design review of the architecture (Section 2,
Findings), held before design work began. Each of them changed the architecture, and the row
gives the section that carries the fix. Rows C1 and C2 come from a second reading of the
architecture, rows L1 to L6 from the review of the layout plan (Section 5, Review of the
layout plan), row F1 from the review of the change of the ring fault (Section 6, Change
of the ring fault), and rows P3 and P4 from the review of the ports for integration
(Section 7, Compact layout, ports for integration and the level shifter's rows). Their rules stand in the architecture and in the design descriptions of the
two blocks.

The typed values, the writers, the MOS, mirror, pair, common-centroid array, guard-ring and
isolated-well primitives, the router between placed cells, the centroid, ring, latch-up and
wide-metal checks, the sizing
and the reference's layout with its benches are built. The reference is the ``vref`` cell of
``crates/blocks``. It places the PMOS mirror bank (``vref_pmirror``), the M7-M8 mirror
(``vref_nmirror``), the loop's pair M1-M2 with M9 (``vref_loop``), the cascodes MC1-MC8 with
MB (``vref_cascode``), the active load with M13 in its isolated well (``vref_load``) and three
start-up rows as instances and routes between them, as the reference description gives in
Section 9. The sizing is the characterisation benches of ``benches/char/`` and
``crates/sizing``, described in the reference's sizing document. The benches are those of
``benches/vref/``, described in the reference description, Sections 6 to 8, and signoff runs
them on the extracted block. The crossings run and the whole level shifter come later, so
every row that needs them is open. Row S1 was found while the sizing was built, rows S2 and
S3 while the netlist was simulated, and rows S5 to S7 on the extracted block.

Every run below that names commit 5e502e4, 64035d6, b6ff474, 9388a5e, f15add3, 54748a8,
b5e2e9c, 886e040, 640ba0b, c02c9ae, 197e4ad, 20e5ed7 or f44f776 was made on 2026-12-25 or
2026-12-26 on the files of
that commit. The first two differ
in the ``startup`` bench, which 64035d6 starts from 0 V on every node (row S4), and in the
benches' tests. Commit b6ff474 adds the slow-ramp and brown-out benches and their rows,
9388a5e the stacks, the mirror, the CDL view and the KLayout LVS, f15add3 the pair and its
two cells, and 54748a8 the common-centroid array, the isolated well, ``vref_load`` and the
centroid check. Commit b5e2e9c lays out the whole reference, judges every row on its
extracted netlist and adds the faults ``startup_opened`` and ``metal_space_cut``, and
886e040 takes the truncation error at its estimate in every transient (row S5). Commit
640ba0b adds the ring, latch-up and wide-metal checks and the fault ``guard_ring_deleted``
(row F1), c02c9ae runs those three checks from one pattern rule, and 197e4ad adds the supply
event bench and its rows (row S6). Commit f44f776 draws the ports on Metal5 for
integration, writes the symbol and the full-area LEF obstructions, and adds the symbol,
integration and datasheet tests (rows P3 and P4).
``signoff run`` means ``signoff run signoff/vref.toml`` as
``.ci/run`` calls it on a clean clone, and ``sim`` stands for ``signoff sim signoff/vref.toml``. The copies of
``make review-copies`` apply one patch of ``tests/faults/`` to a copy of the committed files,
build its netlist and run one ``sim`` there.

2 Documents cited
=================

The table cites the documents below by the short name in the first column.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Short name
     - Title
   * - Architecture
     - vanilla-refcells architecture (cited by section number and title)
   * - Reference description
     - vref: nanowatt MOS-only voltage reference
   * - Level shifter description
     - enshift: enable level shifter, 0.6 V to 1.2 V
   * - Sizing document
     - vref sizing
   * - Pal and Nagaria
     - A Low-Power Low-Supply MOS-Only Subthreshold Voltage Reference for Wide Temperature
       Range
   * - Srivastava et al.
     - Analysis of Leakage Power Suppression Technique for CMOS VCO in 45nm Technology

3 Review table
==============

The table below gives each finding with its failing case, severity, the fix taken with the
section that holds it, the test or run that must cover it, and its status.

.. list-table::
   :header-rows: 1
   :widths: 5 27 11 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Test or run
     - Status
   * - R1
     - ``startup`` at ss, -40 C, 0.9 V with the start-up of the paper. MS3 kicks the gate of
       M3 and M8 turns on, but the gate of M9 (shared with M2) stays at 0 V. I8 is then the
       7 pA leakage of M9, and the loop takes about 15 ms to grow out of it.
     - Blocks sign-off
     - MS3 pulls the gate of M6 low, which kicks M5, M10, M11, M15 and the gate of M2 together.
       MS4 and MS5 copy I1, so MS3 is released only after the loop has closed. Architecture,
       Section 6.1 (Circuit). The paper's start-up is in Pal and Nagaria, Section 3.3.
     - Commit 64035d6. ``sim startup --schematic --corner ss --at vdd=0.9 --at temp=-40
       --samples 0`` printed ``settle_us`` 68.5 and ``vref_end_mv`` 321.89. In ``signoff
       run`` the ``startup`` row holds on the schematic at every corner, worst 68.7 us at ss,
       -40 C, 1.2 V, and ``startup_mc`` in 40 samples at -40 C, 0.9 V, worst 90.4 us. The
       ``startup_opened`` fault and the crossings run come with the layout. In ``signoff run``
       at commit 886e040 ``startup`` held on the extracted block, worst 73.3 us at ss, -40 C,
       1.2 V, ``startup_mc`` 90.8 us, and ``startup_opened`` was caught (row R2).
     - open, the crossings run is not built yet
   * - R2
     - ``startup`` at -40 C, 0.9 V with the start-up branch cut. VREF sits about 30 mV from
       its working value and drifts less than 0.5 mV in 400 us. A band around the end-of-run
       value reads ``settle_us`` near 1 us, so the dead reference passes and
       ``startup_opened`` is not caught.
     - Blocks sign-off
     - Settling is measured against the operating point of the working state, and 400 is
       printed when VREF ends outside the band. Architecture, Section 8 (Benches and figures).
     - Commit 64035d6. ``make review-copies`` with ``tests/faults/ms3_drain_open.patch``,
       which cuts the drain of MS3 from the gate of M6, ran the ``sim`` of R1 on the copy. It
       printed ``settle_us`` 400, with VREF at 83.9 mV at the end of the run against
       321.89 mV. At 5e502e4, whose ``startup`` began at the nodeset (row S4), the same copy
       ended at 300.05 mV, 7 % low, and also printed 400. At commit 886e040 the
       ``startup_opened`` fault (``tests/faults/startup_opened.patch``, MS3's drain on a net
       of its own in the layout description, built by ``make fault-views``) was caught in
       ``signoff run`` by ``spec:startup`` on the extracted block, with ``settle_us`` from
       206.96 to 400 at all 30 points (reference description, Section 9.9).
     - closed
   * - R3
     - ``dc``, ``line``, ``tc`` and ``psrr`` from a plain operating point. MS2 is a
       capacitor, so the zero-current state is also a DC solution. A rough port read 9.7 nA
       at fs where the transient settles at 652 nA, and ``triode_w_doubled`` could pass on
       leakage.
     - Blocks sign-off
     - Every DC, AC and noise deck carries a ``.nodeset`` on the loop's gate nets from the
       sizing. Own binding rows ``bias_alive``, ``bias_alive_line`` and ``bias_alive_tc``
       require 20 nA or more, with Monte Carlo copies. Architecture, Section 8 (Benches and
       figures).
     - Commit 5e502e4. ``make review-copies`` with ``tests/faults/m9_gate_grounded.patch``
       ran ``sim dc --schematic --samples 0`` on the copy. The supply current fell to 1.6 to
       14.7 nA with VREF at 314 to 340 mV, so ``supply_current`` passed and ``bias_alive``
       failed at all five corners. In ``signoff run`` at commit 64035d6, ``dc.vref_mv`` and
       the end of ``startup`` (``vref_end_mv``) at 27 C and 1.2 V agree within 0.002 mV at
       every corner, for example 342.291 and 342.292 mV at tt. The crossings run is not
       built yet.
     - open, the crossings run is not built yet
   * - R4
     - ``line`` at tt and fs, 27 C and 125 C. The drains of M1 and M8 follow VDD, and the
       thin NMOS moves its V_GS by 15.6 mV/V even at L = 10 um (tt, 27 C, 10 nA). I8 rises
       30 to 60 % from 0.9 V to 1.2 V, and VREF moves about 4 mV/V at 27 C and 8 mV/V at
       125 C.
     - Fails ``line_regulation``
     - Cascodes MC1 and MC8, with their gate bias VC from the weak diode MB fed by M15. I8
       may change by at most 8 % over the sweep at 125 C. Architecture, Sections 6.1
       (Circuit) and 6.2 (Budgets).
     - Commit 5e502e4. ``signoff run`` gave ``line_regulation`` on the schematic of 0.98 to
       1.89 mV/V over the five corners at -40, 27 and 125 C, worst at ff, 125 C, and 1.40 mV/V
       at worst in 40 samples. ``make review`` ran ``benches/review/vref_hot.sp``: I8 rises by
       3.24 % from 0.9 V to 1.2 V at ff, 125 C. ``benches/review/vref_cold.sp`` at ss, -40 C,
       0.9 V gave the least PMOS source-drain voltage as 245 mV (M10), the cascoded drains at
       209 mV (M1) and 208 mV (M8), and 248 mV across each cascode. The cascodes became deeper
       for this row (row S2). After extraction, in ``signoff run`` at commit 886e040,
       ``line_regulation`` was 0.95 to 1.83 mV/V, worst at ff, 125 C, and 1.44 mV/V at worst
       in 40 samples (reference description, Section 7).
     - closed
   * - R5
     - ``line`` and ``tc`` at ff, 125 C. MS3 is nominally off but leaks 17 nA (tt) to about
       50 nA (ff) at W/L = 0.15/0.13. The leakage adds to I1, follows VDD through DIBL and
       costs 2 to 5 mV/V and about 120 ppm/C.
     - Fails ``line_regulation`` at 125 C
     - A device held off carries at most 1 % of the current of its node at ff, 125 C, 1.2 V.
       MS3 becomes a series stack of W/L about 1/150 or a thick-oxide device. Architecture,
       Section 6.2 (Budgets).
     - Commit 5e502e4. ``make review`` ran ``benches/review/vref_hot.sp`` at ff, 125 C,
       1.2 V. MS3, one thick unit of 1/4 um, carries 23.1 pA with its gate at 51.3 mV, 0.14 %
       of the 17.1 nA of M6's gate net. By hand, the unit's 8.5 pA at V_GS = 0 (sizing
       report) times exp(51.3 mV / (1.551 x 34.3 mV)) gives 22.3 pA. The crossings run is not
       built yet.
     - met on the schematic; open until the crossings run
   * - R6
     - ``tc`` at tt with sizes from Eq. (17) as published. The body coefficient of the thick
       NMOS is 0.34 to 0.43, not eta - 1 = 0.63, and eta is 1.31 for M12 but 1.63 for M13.
       Solving dVREF/dT = 0 on the published form gives 1000 to 1300 ppm/C.
     - Fails ``tc_box``
     - The thick NMOS is characterised against its isolated-well body, the body coefficient
       and eta are fitted for each device, and dVREF/dT = 0 is solved on the corrected
       Eq. (17). Architecture, Section 6.3 (Sizing module). Eq. (17) is in Pal and Nagaria,
       Section 3.2.
     - ``body_coefficients_within_10_percent_of_a_finite_difference`` and
       ``sizing_predicts_the_core_with_ideal_mirrors`` in ``crates/sizing/tests/ngspice.rs``.
       The fitted thick forward coefficient is 0.369 at tt, 27 C (ngspice 0.369), and the
       published form's least-TC ratio gives 1135 ppm/C in the corrected form (sizing
       document, Section 4). The sizing's VREF lies within 1.4 mV of ngspice at -40, 27 and
       125 C on the core with ideal mirrors. ``sizing_predicts_the_netlist_at_tt`` in
       ``crates/refcells/tests/netlist.rs`` holds the same on the netlist: VREF within 1.5 mV
       at -40, 27 and 125 C (342.29 against 343.76 mV at 27 C). ``tc_box`` holds on the
       schematic, worst 46.6 ppm/C at fs, 0.9 V, and on the extracted block in ``signoff
       run`` at commit 886e040, worst 46.4 ppm/C at fs, 0.9 V.
     - closed
   * - R7
     - Sizing at tt, 27 C to a VREF target of 0.25 to 0.45 V. The zero-TC VREF is about
       0.17 to 0.29 V, and forcing 0.25 V or more costs 575 to 990 ppm/C in the worst
       pairings.
     - Fails ``tc_box``
     - VREF is the value that dVREF/dT = 0 gives, with a floor of 0.15 V at ff, 125 C to keep
       M13 saturated. Architecture, Section 6.2 (Budgets).
     - ``refcells size`` prints the zero-TC VREF in its budget table, and the rules are held
       by ``every_rule_just_inside_and_just_past`` in ``crates/sizing/src/budget.rs``. The
       zero-TC VREF is 344 mV at tt, 27 C, above the estimate, and 354 mV at ff, 125 C
       (sizing document, Section 8). ``dc.vref_mv`` at ff, 125 C in the crossings run is not
       built yet.
     - open, the crossings run is not built yet
   * - R8
     - Sizing check at tt. M1 and M2 share gate, source and body, so they sit in one region
       and I7/I8 = (K1 K4 K5)/(K2 K3 K6). Eq. (11) holds only for K1 K4 = K2 K3, and
       Eq. (14), the strong-inversion limit, overstates I8 by 2 to 4 times at a = 0.5 to 0.6.
       Near that bias a 3 sigma M7-M8 offset at -40 C leaves no operating point.
     - Breaks the flow, fails ``vref_spread`` and ``startup_mc``
     - The sizing uses the full loop ratio and an EKV loop solution, keeps
       a = (K6 K2)/(K5 K9) at 0.3 or less with an existence margin for a 3 sigma offset, and
       prints Eq. (14) beside the loop with its error. Architecture, Sections 6.1 (Circuit),
       6.2 (Budgets) and 6.3 (Sizing module). Eqs. (10), (11) and (14) are in Pal and
       Nagaria, Section 3.1.
     - ``loop_at_a_of_0_3_has_a_solution``, ``loop_near_the_existence_limit_is_refused`` and
       ``ratio_past_the_existence_limit_is_refused`` in ``crates/sizing/src/ekv.rs``, and
       ``sizing_predicts_the_core_with_ideal_mirrors``, where the sizing's I8 of 20.17 nA
       lies 4 % from ngspice's 19.34 nA at tt, 27 C. The chosen a is 0.273, with 2.5 times
       the 3 sigma offset as existence margin at -40 C. On the netlist,
       ``sizing_predicts_the_netlist_at_tt`` finds I8 of 17.48 nA, 13 % below the sizing, and
       V_O 4.5 % below, inside its 30 % and 10 % limits. ``vref_spread`` is 1.21 % in 40 samples
       and ``startup_mc`` holds at -40 C. The -40 C ``dc`` Monte Carlo of the crossings run is
       not built yet.
     - open, the crossings run is not built yet
   * - R9
     - ``supply_current`` at ff. The ff/tt current ratio of the paper is 2.07, so a design
       drawing 250 nA at tt fails at ff.
     - Fails ``supply_current``
     - 130 to 200 nA at tt, at most 420 nA at ff, and 520 nA or more at tt with W9 doubled.
       Architecture, Section 6.2 (Budgets).
     - Commit 5e502e4. ``signoff run`` gave ``dc.idd_na`` of 151.2 nA at ff and 144.7 nA at
       tt, a ratio of 1.04, not the paper's 2.07. The ``triode_w_doubled`` fault
       (``tests/faults/triode_w_doubled.patch``, W9 from 0.15 to 0.3 um, built by
       ``target/debug/refcells build``) was caught by ``spec:supply_current/schematic`` with
       860 to 1089 nA at all five corners. At commit 886e040 ``supply_current`` on the
       extracted block was 151.3 nA at ff, and the same fault was caught by
       ``spec:supply_current`` with 858.84 to 1087.55 nA at all five corners.
     - closed
   * - R10
     - ``enshift`` in standby with the output stage of the core on the virtual rails and the
       keeper on the real rails. The conducting output device ties VDDV to VDDH (OUT high) or
       VSSV to VSS (OUT low), so one SVL is bypassed in each state and leakage falls only
       about 1.5 times.
     - Defeats standby, misses the stretch row ``leakage_reduction``
     - The output stage is a clocked inverter that STBY turns off, and the keeper alone holds
       OUT. Both virtual rails sit at least 0.15 V from their real rails in standby.
       Architecture, Section 7 (The enable level shifter). The SVL circuits are in
       Srivastava et al., Section II.
     - Not run yet. ``leak`` prints v(VDDV) and v(VSSV) in standby for both states of IN at
       27 C and 125 C. The ``leak`` bench comes with the level shifter.
     - open, not built yet
   * - R11
     - A change to the characterisation decks, the fits or the kit leaves the committed
       ``design/vref/sizes.toml`` stale while every check passes. A flow that sized again in
       CI would overwrite the patched W9 of ``triode_w_doubled``.
     - Breaks the flow
     - ``refcells size`` writes ``build/sizing/vref.sizes.toml`` in every CI run,
       ``[[rebuilt]]`` holds the committed copy equal to it, and the build of a fault runs
       ``refcells build`` only. Architecture, Sections 2 (Data flow), 6.3 (Sizing module)
       and 9 (Sign-off configuration).
     - Run once on 2026-12-25 on a copy of the project at commit e48f53b. The currents of
       ``build/char/lv_nmos_narrow-tt/table.txt`` were scaled by 0.7, then ``make sizes`` and
       ``signoff run signoff/vref.toml --only rebuilt`` were run. M1 and M2 went from 11 to 7
       units, M9 from 3 to 2, M12 to a stack of 3, M13 from 9 to 16 and M14 from 2 to 1, and
       ``rebuilt`` failed with "design/vref/sizes.toml: differs from
       build/sizing/vref.sizes.toml". ``triode_w_doubled`` is planted, and its build runs
       the compiled ``refcells build`` only (row R9).
     - closed
   * - R12
     - Diode-connected thin NMOS at 125 C. At W/L = 0.5 and 10 nA, V_GS = V_DS = 13 mV,
       where the saturation factor is 0.32. V_GS7 becomes 34 mV instead of 13 mV, and I8
       about 2.2 times the value of a model fitted at fixed V_DS.
     - Fails ``tc_box`` and ``line_regulation`` at 125 C
     - Diode-connected devices are characterised at V_DS = V_GS, and every diode keeps its
       V_GS at 3 V_T or more at ff, 125 C. Architecture, Sections 6.2 (Budgets) and 6.3
       (Sizing module).
     - The characterisation decks sweep each unit diode-connected, and the sizing reads M2,
       M7, M12, M14, MB and MS5 from those sweeps. ``refcells size`` prints each diode's V_GS
       at ff, 125 C, the least being M14 at 4.2 V_T (sizing document, Section 8), and the
       rule is held by ``every_rule_just_inside_and_just_past``. M7 became a thick-oxide
       device for this rule (row S1). On the netlist, ``benches/review/vref_hot.sp`` at ff,
       125 C, 1.2 V (commit 5e502e4) gave the diodes in thermal voltages as MS5 3.77, M14
       3.87, M12 4.00, M3 7.08, M6 7.17, M7 9.99, M2 10.70 and MB 12.55.
     - met on the schematic; open until the crossings run
   * - C1
     - Start-up on a slow supply. VDD rises from 0 V to 1.2 V in 100 ms at 27 C. MS2 passes
       only 1 pF x 12 V/s = 12 pA into the gate of MS3, less than MS1 leaks at V_GS = 0
       (about 75 pA, a hundredth of the 7.5 nA budget figure for a thin NMOS of W/L = 0.5 at
       125 C). The gate of M6 is never pulled down and the reference can settle in its
       zero-current state. The specification's start-up rows ramp in 1 us and all pass.
     - Blocks sign-off (a dead reference on a slow supply passes every specification row)
     - The reference must start however slowly VDD rises. A 100 ms ramp bench and a
       brown-out bench decide a weak static pull-up from VDD to the gate of MS3, which MS1
       would override once I1 flows, added only if one of their rows fails. Own binding rows
       ``startup_slow_ramp``, ``startup_slow_mc`` and ``startup_brownout``. Reference
       description, Section 5 (Start-up on a slow supply). It changes Architecture,
       Sections 6.1 (Circuit) and 8 (Benches and figures). The start-up circuit of the
       paper is in Pal and Nagaria, Section 3.3.
     - Commit b6ff474. In ``signoff run``, ``startup_slow_ramp`` (``startup_slow``, VDD
       ramped from 0 V in 100 ms, settling counted from the end of the ramp) read 0 us at all
       30 points, because VREF was in its 1 % band while VDD was still rising (0.58 V to
       0.81 V). ``startup_slow_mc`` read 0 us in all 40 samples at -40 C, 0.9 V, and
       ``startup_brownout`` read 54.2 to 68.1 us, worst at ss, -40 C, 1.2 V. ``make review``
       ran ``benches/review/startup_slow_kick.sp`` at tt, 1.2 V: the gate of MS3 peaked at
       443.8 mV at -40 C, where the kick fires, and at 15.4 and 15.7 mV at 27 and 125 C,
       where the supply current still reached 20 nA at VDD of 0.456 and 0.325 V. So the
       case does not occur on the schematic, and no pull-up is added (reference description,
       Section 5). ``benches/review/startup_leak.sp`` gives MS1-sized leakage of a thin NMOS
       of W/L = 0.5/1 um as 2.4 pA at -40 C, 131 pA at 27 C and 6.3 nA at 125 C, against the
       12 pA kick. The start at 27 and 125 C rests on leakage, so the rows are run again
       after extraction. In ``signoff run`` at commit 886e040, on the extracted block,
       ``startup_slow_ramp`` read 0 us at all 30 points, ``startup_slow_mc`` 0 us in all
       40 samples and ``startup_brownout`` 55.9 to 72.5 us, worst at ss, -40 C, 1.2 V.
     - closed
   * - C2
     - Power-up in standby. IN comes from the always-on 0.6 V domain and is valid before
       VDDH rises. With IN low and VDDH ramped from 0 V with STBY high, the clocked output
       inverter is off and the bistable keeper alone sits on OUT. Mismatch and coupling
       choose its state, and OUT can settle high for the whole standby. No specification
       row ramps VDDH.
     - Blocks sign-off (wrong control level to the 1.2 V logic during standby)
     - OUT has a defined level after power-up in standby, either the level of IN or a
       stated fixed level, chosen once the circuit is drawn. A power-up reset device that
       forces the keeper there is part of the design. Own binding row that ramps VDDH with
       STBY high for both states of IN, with Monte Carlo. Level shifter description,
       Section 4 (Power-up in standby). It changes Architecture, Sections 7 (The enable
       level shifter) and 8 (Benches and figures). The SVL circuits are in Srivastava et
       al., Section II.
     - Not run yet. The power-up row ``powerup_standby`` comes with the level shifter's
       benches.
     - open, not built yet (pending as ``enshift:spec:powerup_standby``)
   * - S1
     - Sizing at ff, 125 C with thin M7 and M8. A thin diode needs a high current density
       to keep V_GS above 3 V_T there (R12), which puts M7 in moderate inversion at the other
       corners. V_O then grows with I8 and the loop current is poorly defined. Scratch
       ngspice runs of the core with ideal mirrors, not kept, gave I8 of 24 nA and 39 nA for
       two stack sizes that the EKV loop of that time put 6 % apart.
     - Breaks the flow, fails ``supply_current``
     - M7 and M8 are thick-oxide ``sg13_hv_nmos`` units, which stay in weak inversion with
       V_G7 of 356 mV at ff, 125 C. The loop is solved on the measured sweeps, and M1, M2
       and M9 are stacks of a 0.15/10 um unit. This changes Architecture, Section 6.1
       (Circuit). Sizing document, Section 2.
     - ``sizing_predicts_the_core_with_ideal_mirrors``: the sizing's I8 and V_O lie within
       5 % and 0.3 % of ngspice at tt, 27 C. On the netlist,
       ``sizing_predicts_the_netlist_at_tt`` finds them 13 % and 4.5 % apart (row R8).
     - closed
   * - S2
     - ``line`` on the first netlist, with single PMOS units, cascodes of four parallel
       units and MB of 16 units: 2.0 to 3.3 mV/V, worst at ss, -40 C. From 0.9 V to 1.2 V at
       tt, 27 C, M4/M3, M5/M6 and M1/M2 moved by 0.42, 0.37 and 0.32 % and I8 by 3.3 %. M1
       sits below its saturation voltage and follows its drain.
     - Fails ``line_regulation``
     - Every PMOS mirror is two units in series, the cascodes are four parallel pairs of
       units in series, and MB is 32 units long. These are fixed choices of the sizing. The
       attempts and their figures are in the reference description, Section 8.
     - ``line_regulation`` in ``signoff run`` at commit 5e502e4 on the schematic and at
       commit 886e040 on the extracted block (row R4).
     - closed
   * - S3
     - ``dc``, ``line`` and ``tc`` at -40 C from the nodeset. Newton, gmin and source
       stepping fail at ss, and ngspice's transient operating point ends with VREF 23 mV high
       (10 us default) or with the supply current 8 % low (1 ms). A sweep from -41 C at sf,
       0.9 V started in the zero-current state.
     - Fails ``tc_box`` (419 ppm/C at ss, 1.2 V) and ``line_regulation`` (66 mV/V at ss,
       -40 C) with a healthy circuit
     - No figure is read from a first operating point. Each sweep starts one step outside its
       range and drops that point, and ``dc`` and ``startup`` are carried from 26 C to the
       row's temperature. ``psrr`` prints 0 dB when VREF is below 0.1 V at its operating
       point. ``reltol`` is 1e-4, the transient operating point 1 ms, and transients use
       Gear integration. Reference description, Section 6.
     - ``signoff run`` at commit 64035d6 reads every row from such sweeps. The tests of
       ``crates/refcells/tests/netlist.rs`` run each bench on ``tests/cases/bench_standin.sp``
       and hold its figures to hand calculations, among them the dropped first points of
       ``line`` and ``tc``, the temperature that ``dc`` reads, and the ``psrr`` guard at 90
       and 110 mV.
     - closed
   * - S4
     - ``startup`` with ``uic`` and the benches' nodeset. ngspice starts the transient from
       the nodeset's voltages on G7, G2, VO, D, VREF and VB, so VREF began at 0.344 V instead
       of 0 V and a dead start-up could be helped by the bench. Found by the bench's test on
       a stand-in whose VREF lags its target by 10 us: it read 1.6 us instead of 46.3 us.
     - Blocks sign-off (the bench does not start from 0 V)
     - ``startup`` holds the six nets at 0 V with ``.ic``. Reference description, Section 6.
     - ``startup_bench_measures_the_last_exit_or_prints_400`` in
       ``crates/refcells/tests/netlist.rs``: 46.3 us for a 10 us lag, 391.6 us for 85 us, and
       400 for 88 us, within 0.5 us of the hand calculation. R1 and R2 were run again at
       64035d6.
     - closed
   * - S5
     - ``line`` on the extracted block in Monte Carlo, sample 27 at tt, 27 C. With ngspice's
       default Sparse 1.3 pivoting, single sweep points of VREF jumped by 3.5 mV (0.91 V, or
       0.96 and 0.97 V with ``reltol`` at 1e-5) while their neighbours lay on a smooth curve,
       and ``line_regulation_mc`` read 24.3 mV/V. In ``signoff run`` at commit b5e2e9c,
       ``startup`` in sample 15 at -40 C, 0.9 V then stopped on a too small time step at a node
       of G6's wiring beside MS3's drain, as MS3 pulled G6 down.
     - Fails ``line_regulation_mc`` and ``startup_mc`` with a healthy circuit
     - Every run uses a pivot ratio of 0.1 and the truncation error at its estimate
       (``pivrel=0.1`` and ``trtol=1`` in ``[spice]`` of ``signoff/vref.toml``). KLU gave the
       same sweep, but stopped a start-up run on a too small time step and runs no noise
       analysis. Reference description, Section 7.
     - Scratch runs, not kept: sample 27's line deck gave 1.14 mV/V with ``pivrel=0.1`` and
       with KLU, and 24.3 mV/V with ``abstol``, ``itl2``, ``vntol``, ``pivtol`` or ``gmin``
       changed instead. Sample 15's start-up deck settled in 75.1 us with ``trtol=1``, and
       still stopped with ``itl4=100`` or ``maxord=2``. The other 69 start-up and 30
       brown-out decks moved by at most 0.08 and 0.77 us. ``signoff run`` at commit 886e040
       gave every row a value (reference description, Section 7).
     - closed
   * - S6
     - ``startup_events`` and ``startup`` in Monte Carlo on the extracted block. After a 1 ms
       dip to 0.3 V at ss and sf, -40 C, 0.9 V the reference is still outside its band
       400 us later, and at tt, -40 C, 0.9 V it takes 355 us. MS2 lifts the gate of the thick
       MS3 by at most the 0.6 V step of the supply, where MS3 passes well under 1 nA, and a
       slow return lifts it less. ``startup_mc`` has a mean of 70.4 us and a sigma of 8.1 us,
       so its 100 us limit lies 3.7 sigma from the mean, because the kick overshoots and the
       loop's slowest pole (35 us at tt, -40 C) sets the tail.
     - Blocks sign-off of the project rows ``startup_events``, ``startup_events_mc`` and
       ``startup_mc_3sigma``
     - None taken. The rows and the bench ``startup_events`` are added, and the attempts at a
       static or thin-oxide start-up, a replica of M8 and M9, and enable nodes charged by a
       copy of I1 are recorded with their figures. Each either leaks more than 1 % of I8 at
       ff, 125 C, has a threshold that moves 4.7 to 13.6 times with supply, corner and
       temperature, or misses the dips. Reference description, Section 5.2.
     - ``signoff sim signoff/vref.toml startup_events --samples 0 --at temp=-40,27,125 --at
       vdd=0.9,1.2`` on the files of commit 197e4ad, a 300-sample ``startup`` Monte Carlo
       with ``--seed 2027`` at tt, -40 C, 0.9 V on the files of commit c02c9ae (mean 71.0 us,
       sigma 8.0 us, worst 95.5 us), and the attempts on the schematic in scratch netlists,
       not kept (reference description, Sections 5.2.1 to 5.2.4).
     - open, the three rows are in ``signoff/pending``, and a start-up with a bias of its
       own needs a change of the plan, which goes to a reviewer before it is built
   * - S7
     - ``startup_events`` in Monte Carlo sample 23 at tt, -40 C, 0.9 V on the extracted block.
       VREF entered its band in the last step before the end of the 1 ms dip's window
       (0.015 mV inside it at the end), and ngspice's ``when`` measure, which misses a
       crossing in the last step before the end of its range, found none, so the run gave no
       figure.
     - A figure lost near a window's end
     - The entry into the band is searched as the last fall of the error up to one step past
       the window and taken no later than its end, and the run ends one step after the last
       window. Reference description, Section 5.2.
     - ``events_bench_reads_an_entry_in_the_last_step_of_its_window`` in
       ``crates/refcells/tests/netlist.rs`` holds a stand-in that enters the band 4.8 us
       before the end of the window to its hand value of 395.24 us within a step; the bench
       of commit 20e5ed7 gave it no figure. ``signoff run`` in ``.ci/run`` on a clean clone
       of commit 20e5ed7 showed the lost sample.
     - closed
   * - L4
     - CI time with the new start-up rows: 30 slow-ramp points, 40 Monte Carlo samples and
       30 brown-out points on each netlist. A 100 ms ramp took 12.1 s at a 10 us step and
       would take about 240 s at the 0.5 us step of ``startup``, 4.7 CPU hours in all.
     - Breaks the 60-minute CI
     - A 10 us maximum step with a breakpoint at the end of the ramp, checked once outside
       CI by halving it. Architecture, Section 12 (Build, tests and CI).
     - Commit b6ff474. ``make step-check`` ran ``startup_slow`` at ss, -40 C, 0.9 V with
       10 us and 5 us, both 0 us with VREF in band from 79.249 ms, and ``startup_brownout``
       at ss, -40 C, 1.2 V with 0.5 us and 0.25 us, 68.055 and 68.087 us. A slow-ramp run
       took about 12 s, and ``signoff run`` spent 21 CPU minutes in all (reference
       description, Section 5.1). On a 10 ms ramp at -40 C a 10 us step stopped ngspice at
       D1, while 100 ms ramps did not. On the extracted block a slow-ramp run took 31.5 s at
       ss, -40 C, 0.9 V (a scratch run, not kept). ``.ci/run`` on a clean clone of commit
       886e040, held to two cores of the machine with ``taskset -c 0,1``, passed in 2114.6 s,
       of which ``spec`` took 1787 s and ``faults`` 173 s. The same run of commit 3fd5f2d,
       before the layout of the whole reference, took 579.3 s. Commit f44f776 takes the
       slow ramp's step to 20 us, which ``make step-check`` held against 10 us at ss, -40 C,
       0.9 V (both 0 us, VREF in band from 79.249 ms). With it ``.ci/run`` on a clean clone
       of commit 060bc66, held to two cores, still took 3022 s (``spec`` 2582 s), since the
       event bench costs as much as the slow ramps. Commit dbdfc03 ends the ``startup``
       bench at 250 us, and the same run took 2855 s (``spec`` 2470 s) with every figure of
       ``spec/values.csv`` unchanged.
     - closed
   * - L5
     - ``startup_brownout`` from the nodeset's operating point at sf, -40 C, 0.9 V. Newton,
       gmin and source stepping fail and ngspice falls back on its transient operating
       point, which row S3 saw end once in the zero-current state, and ``settle_us`` does
       not show which state the dip started from.
     - A restart figure from a dead start
     - A cold start with the 1 us ramp, 400 us in the working state, VREF and the supply
       current printed before the dip, and 400 unless both are those of the working state.
       Architecture, Section 8 (Benches and figures).
     - ``brownout_bench_prints_400_unless_it_starts_from_the_working_state`` in
       ``crates/refcells/tests/netlist.rs`` runs the bench on the stand-in 0.9 % and 1.1 %
       low before the dip, and at 20.34 and 19.67 nA: the first of each pair restarts in
       46.2 us, the second prints 400. ``brownout_bench_counts_from_the_return`` holds a
       40 us lag to the hand figure of 171.1 us from the return, and
       ``startup_benches_fail_without_a_vref_net`` makes each start-up bench stop with an
       error. In ``signoff run`` at commit b6ff474 every point read VREF before the dip within
       0.001 mV of the ``startup`` bench's VREF at 400 us, and 114.5 to 158.0 nA.
     - closed
   * - L1
     - ``vref_nmirror`` drawn as a ``Mirror`` with shared gate and source rails. M8's sources
       are on VO, so VO is joined to VSS, M9 has its drain on its source, nothing sets I8,
       and LVS of the cell fails because the SPICE view keeps VO.
     - Blocks sign-off
     - A source rail for each source net, with a diffusion break wherever units of different
       nets meet. Architecture, Section 5 (Primitives).
     - ``nmirror_keeps_vo_apart_from_vss`` in ``crates/blocks`` holds VO, VSS, D8 and G7 on
       separate metal and VO and VSS on separate diffusion, and sees one Metal1 or diffusion
       bridge from an M8 source to the ring. In ``signoff run`` in ``.ci/run`` on a clean
       clone of commit 9388a5e, ``lvs`` matched ``vref_nmirror`` (12 devices, 4 ports), and
       ``make lvs-klayout`` matched it with the dummies left out on both sides (reference
       description, Section 9.7).
     - closed
   * - L2
     - ``vref_pmirror`` as a ``CentroidArray`` of eight 2-unit stacks, each drawn as one
       diffusion. A stack has one position, so only one device can sit at the centre, and in
       a 2 x 4 placement the offsets are 10.8 um and 32.2 um (stack pitch 21.46 um). M1 and
       M2 (11 units each) split ``A B B A`` as 6 + 5 leave their centroids one gate pitch
       (10.18 um) apart.
     - Fails the matching that the specification asks for
     - ``Pair`` and ``CentroidArray`` place the series units of a stack one by one with the
       inner nodes strapped. An odd count prints its residual offset or is made even through
       the sizing. Architecture, Section 5 (Primitives).
     - ``Pair`` interleaves M1 and M2 unit by unit in two mirrored rows, so both share one x
       centroid, and ``CentroidArray`` places each unit of ``vref_pmirror``'s stacks at the
       point reflection of its partner, so every device of the bank is centred. The unit tests
       of ``crates/sg13g2`` hold the residuals of 11-unit pairs and of an array of two 3-unit
       stacks against hand calculations, and ``even_pairs_are_centred`` and
       ``every_device_of_the_bank_is_centred`` hold even counts at zero.
       ``checks/centroid.py`` reads every device's gate centroid from the built GDS and fails
       one more than 0.1 um from its group's centre. Its tests fail a device 0.105 um off and
       pass one 0.095 um off. In ``make check-centroid`` in ``.ci/run`` on a clean clone of
       commit 54748a8 the eight stacks of ``vref_pmirror``, M7 and M8, and MC1 and MC8 lay at
       0.0000 um, and M1 and M2 at y +0.0736 and -0.0736 um, which is 1/22 of the 1.62 um row
       pitch (reference description, Sections 9.3 and 9.5).
     - closed
   * - L3
     - ``metal_space_cut`` as two straps moved 20 nm closer than drawn. The primitives draw
       Metal1 at 0.22 um against M1.b of 0.18 um, so the patched gap of 0.20 um passes DRC
       and the fault is not caught.
     - Fault not caught
     - The patch draws two Metal1 shapes of different nets 0.16 um apart, 20 nm under M1.b.
       Architecture, Section 9 (Sign-off configuration).
     - At commit 886e040 the ``metal_space_cut`` fault (``tests/faults/metal_space_cut.patch``,
       a Metal1 tab of VSS on ``vref_load``'s substrate ring 0.16 um from its VDD well ring,
       built by ``make fault-views``) was caught in ``signoff run`` by ``drc``, with M1.b in
       ``vref_load`` and in ``vref`` (reference description, Section 9.9).
     - closed
   * - L6
     - Area with stacks drawn straight. MB (32 gates) is a 326 um strip, so ``vref_cascode``
       is about 1670 um2, the PMOS array about 1480 um2 and ``vref_loop`` about 860 um2,
       about 4000 um2 before the rest (an estimate).
     - Misses the 5000 um2 stretch row
     - Stacks longer than 110 um fold into rows in ``Mos``, and each cell's area is printed
       at each layout step. Architecture, Section 5 (Primitives).
     - ``long_stack_folds_into_rows_joined_end_to_start`` in ``crates/sg13g2`` folds MB's
       32 units into four rows of eight, each under 110 um, and
       ``beside_stack_is_folded_to_the_pair_height`` folds a stack beside a pair to the
       pair's height. In ``signoff run`` in ``.ci/run`` on a clean clone of commit 54748a8 the
       drawn cells took 1693.05 um2 (``vref_pmirror``, the common-centroid array), 184.33 um2
       (``vref_nmirror``), 1078.34 um2 (``vref_loop``), 1657.37 um2 (``vref_cascode``, with MB
       in seven rows) and 400.19 um2 (``vref_load``), 5013.28 um2 in all. The array's frame of
       20 dummies and its track regions, about 7 um of its 25.06 um height, took the PMOS
       bank from the plain row's 742.30 um2 (commit f15add3) to 1693.05 um2, and the pair's
       Metal2 tracks take 6.24 um of ``vref_cascode``'s 9.46 um height. In ``signoff run`` in
       ``.ci/run`` on a clean clone of commit 886e040 the whole block took 9114.20 um2
       (175.29 by 52.00 um), with the group cells' areas unchanged: the width is
       ``vref_cascode``'s, and the height the PMOS array, the loop pair and the cascodes
       with 10.5 um of routing channels (reference description, Section 9.8).
     - open, the stretch row is missed by 4114 um2, and the group cells alone take
       5013.28 um2
   * - F1
     - ``vref_nmirror``'s VSS port is labelled on its ring, so a patch that drops the ring
       whole makes ``refcells build`` refuse the cell ("port VSS is on no net"), the fault's
       build fails, and signoff counts a crash as no catch.
     - Fault not caught
     - ``tests/faults/guard_ring_deleted.patch`` draws the ring into a cell that is thrown
       away, so its outline still places the straps and the VSS label. A label draws its own
       Metal1 where no shape lies under it, so the copy builds with every port labelled and
       no tie, contact or pSD of the ring, and the VSS label stays on the ring's bottom side
       in the product. Architecture, Section 9 (Sign-off configuration).
     - In ``signoff run`` in ``.ci/run`` on a clean clone of commit 640ba0b the copy built
       by ``make fault-views`` was caught by the fault's command ``make check-rings``, which
       printed "vref_nmirror has no closed substrate ring (no substrate tie drawn)" for the
       cell and for its instance in ``vref``. ``tests/klayout/test_rings.py`` fails the ring
       check on a ring with a gap in its tie, of the wrong implant, without contacts on one
       side and with a gate of another group in its hole (reference description, Sections
       9.9 and 9.10).
     - closed
   * - P3
     - Obstructions only up to Metal4. The kit's platform routes signals up to Metal5, so a
       top-level net runs straight over the block (a 20 um run beside a trunk adds about
       2 fF, and a 1.2 V edge moves VREF by 24 mV at 100 fF), and a VREF pin under a
       full-area obstruction of its own layer has no access point. The first LEF of ``vref``
       had per-shape obstructions to Metal4 and its three ports as 0.8 by 0.4 um Metal2 stubs
       under its own Metal3.
     - Breaks the flow or costs margin
     - One obstruction over the whole block on each layer from Metal1 to Metal5, cut back
       0.3 um around the pins. VREF is a 0.9 by 0.9 um Metal5 pin at the left edge, on a via
       stack from its trunk, with ``DIRECTION OUTPUT`` and ``USE ANALOG``. Architecture,
       Sections 6.4 (Layout) and 11 (Views).
     - ``tests/views/test_integration.py`` places the block in OpenROAD with four of the
       kit's buffers, routes VREF to a top-level pin and three nets whose shortest path
       crosses the block, and runs the detailed router at eight offsets: every pin joined,
       no shape of another net over the block, 0 violations. A copy without Metal5's
       obstruction fails, as does a copy cut back 0.35 um, and a garbled copy fails on
       OpenROAD's ODB-0292. OpenROAD's global router kept off Metal5 over the block even
       with Metal5 open, so the test also holds every layer covered to within 0.3 um of a
       pin. The unit tests ``size_pins_and_obstructions``,
       ``metal_inside_a_cut_is_listed_shape_by_shape``, ``cut_leaves_the_area_less_its_holes``
       and ``output_port_reads_as_an_analog_output`` of ``crates/cell`` cover the writer, and
       signoff's ``lef`` check judges the abstract against the layout.
     - closed
   * - P4
     - Power straps on a narrow block. The platform's TopMetal1 stripes of one net are
       75.6 um apart and 2.2 um wide, so a 55 um wide block placed at x = 20 to 75 um
       crosses none of one net's stripes, and a test at one placement can pass by luck.
     - Breaks the flow at integration
     - VDD and VSS are horizontal Metal5 straps, 0.9 um wide and 0.3 um apart, across the
       whole 175.29 um width of the block, each over its Metal3 trunk with a via stack every
       20 um, with ``USE POWER`` and ``USE GROUND``. Architecture, Section 6.4 (Layout).
     - ``tests/views/test_integration.py`` builds the platform's PDN with a macro grid that
       joins TopMetal1 to the block's Metal5 at eight offsets 9.45 um apart, one stripe
       pitch in all, and needs OpenROAD's ``check_power_grid`` to pass on VDD and VSS and a
       TopVia1 on each strap at every offset. A copy without power pins fails, and a copy
       with straps cut to 55 um fails at 4 of the 8 offsets.
     - closed
