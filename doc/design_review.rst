====================
Atvorn Design Review
====================

Atvorn is a radiation-tolerant standard-cell library for IHP SG13G2. It uses
only the thick-oxide sg13_hv_nmos and sg13_hv_pmos devices, and each
transistor is placed alone in a closed guard ring of ptap1 (nmos) or ntap1
(pmos). The architecture was examined twice before cells beyond INV_X1, TAP
and FILL were drawn, and each failing case found led to a change of the
design.


1 Method
========

The first review divided the search by kind of failure. Three separate
review passes were started afresh, without any part in writing the plan, and
each looked for a single kind across the whole design. The kinds were
ordinary operation, limits with errors and mode changes, and the time
budgets. Each pass worked concrete cases through the plan and ran small
ngspice decks on the hv models of the kit where a number was needed. A pass
stopped after five faults. Findings that two or three passes reached
separately were merged into one row, which gave R1 to R10. The plan was then
changed for each finding, and no requirement was eased.

The second review read the architecture and the specification and simulated
nothing. It found the three cases S1 to S3, all in parts that are not built
yet.


2 Findings of the First Review
==============================

The findings are listed below. The last column gives the test or run that
covers each finding in the repository today, or the part that will cover it
and its release when that part is not built yet. In the sign-off run of
`make test` on 2026-12-19 on INV_X1, NAND2_X1, NOR2_X1, TAP and FILL and the
routed block atvorn_block, the drc, lvs, pex, lef, original, abutment,
logic, routed, rebuilt, faults and lock items passed. The liberty and arcs
items fail because there is no characteriser yet, and both are named in
signoff/pending.

.. list-table:: First review
   :header-rows: 1
   :widths: 5 27 12 30 26

   * - No.
     - Case
     - Severity
     - Fix or reason
     - Covering test or run
   * - R1
     - Two INV_X1 side by side, one of them mirrored, put their Y drains
       1.27 um to 1.31 um apart across the shared edge. This was below the
       first spacing rule of 1.50 um, and the per-cell checks did not look
       across an edge.
     - High, because ordinary placement broke a hardening rule.
     - The rule is now 1.20 um between drains of different signal nets in
       different rings. Rings keep their own sides, never merge and stay
       0.105 um inside the side edges, so any diffusion lies at least
       0.615 um from an edge and the rule holds across abutment in any flip.
     - Covered on cells and the abutment array. Signoff's abutment check of
       every pair and flip passed, but it applies the kit rules, which do
       not contain the 1.20 um rule. The project's guard ring check
       (atvorn.checks.rings, tests/test_rings.py) and drain spacing check
       (atvorn.checks.spacing, tests/test_spacing.py) run in `make test` on
       every cell and on signoff's abutment array. The tests
       test_drains_at_the_limit (1.19 um fails, 1.21 um passes) and
       test_array_drains_across_abutment hold the rule in a cell and
       across an edge. The fault ring_gap shows that a ring opened by 5 nm
       is caught, and the fault drain_spacing that two drains of NAND2_X1
       moved to 1.19 um are caught. In the run named in the drain spacing
       datasheet (2026-12-19) the least distance across abutment was
       1.270 um. Both checks also run in `make test` on the routed block
       atvorn_block (2,344 instances, 678 transistors), whose GDS passed the
       ring check with 678 rings and the drain check with a least distance
       of 1.270 um in the run of 2026-12-19. tests/test_spacing_block.py
       holds the drain rule across two placed instances
       (test_drains_across_two_instances) and the block's net naming.
   * - R2
     - A plain DC operating point of DFFR_X1 at CLK=0, D=0, RN=1 settled at
       the metastable point (q 1.595 V, qb 1.581 V) and drew 116 uA, about
       3e8 times the real leakage.
     - High, because Liberty would carry a leakage wrong by eight orders of
       magnitude.
     - Storage states are reached by a transient or set with .nodeset, the
       when condition names Q, and a point with a storage node more than
       10 % of VDD from a rail is rejected. The hardening study reaches its
       states in the same way.
     - Not built yet. The leakage state check will carry a case with an
       unresolved latch, which must fail (release 0.1). DFFR_X1 is measured
       from release 0.2.
   * - R3
     - The budget rows added up to 26 min on 8 cores, not 20, and pools of
       single-thread ngspice runs and signoff take four times as long on
       2 cores. That gave 71 min to 89 min against the 60 min limit. The run
       count was also about 5,250 instead of 3,000.
     - High, because CI would overrun its limit on the smallest machine.
     - The budget is kept per stage on 2 cores (the architecture, section
       12). Constraint bisections start from the neighbouring grid point,
       constraint grids are sized to fit, the leakage fault rewrites Liberty
       from stored results, and CI sweeps only 50 mV on each side of the
       lowest supply.
     - .ci/run prints the time of each stage. A run pinned to two cores
       (taskset -c 0,1) on 2026-12-19 at commit 6f0cbed took 352 s in all,
       and its stage times are in the CI stage times report. Characterisation
       is covered by the stage timer ``characterise`` of .ci/run, which
       prints its time, and the characteriser prints its ngspice run count
       per corner. Stages that do not exist yet are timed as they are
       added.
   * - R4
     - At N = 16 with single fingers (Wn 0.6 um, Wp 1.4 um), the channel
       between the ring rows holds three Metal1 trunks with Via1 pads. Any cut
       of DFFR_X1 between its master, slave and clock groups is crossed by
       both clock phases, RN and the master-to-slave net, which needs four.
     - High, because the flip-flop would not route and a new row height
       redraws all cells.
     - The channel density of DFFR_X1 and MUX2_X1 as placed is counted
       first, and the track count N is chosen together with a finger limit
       per device type, for the least total area in which both netlists
       route. Area becomes a reported result.
     - Covered. `make row-height` on 2026-12-19 placed and routed the
       routing cases of DFFR_X1 and MUX2_X1 (tests/cases/cells) with the
       release 0.1 and 0.2 cells for 16 pairs of finger limits. DFFR_X1 has
       a channel density of 4 and MUX2_X1 of 2, and the choice is N = 18
       (7.56 um, four channel tracks) with finger limits of 0.60 um (nmos)
       and 1.40 um (pmos), as given in the row template datasheet. The
       tests test_density_of_routing_cases and test_routing_case_routes
       (tests/test_density.py) hold that both cases route in the committed
       template with those densities.
   * - R5
     - For a true hold of D at -60 ps, a result of -42 ps is within 30 % of
       it. The cell still works at -54.6 ps, which is 30 % beyond -42 ps, so
       signoff's check fails the item.
     - Medium, because a correct cell fails sign-off.
     - A bisection stops only when the cell works at v and fails at
       v - 0.3 abs(v), with a floor of 0.5 ps, so negative hold and removal
       values converge as well.
     - Not built yet. A characteriser test with a negative hold, with
       DFFR_X1 in release 0.2.
   * - R6
     - The drain spacing check named diffusions from the extracted SPICE
       netlist. That netlist has no coordinates and renumbers the devices,
       so the check could not run or would have to guess.
     - Medium, because the check could not run.
     - Nets are taken from a KLayout connectivity extraction of the GDS and
       named by the rail and pin labels. The net count must match the
       extracted netlist, and an unlabelled diffusion is a failure.
     - Covered for cells. Nets come from a KLayout extraction of the GDS
       (atvorn.checks.spacing), and the count must equal Magic's netlist
       (test_net_count_against_the_netlist). A missing rail label fails
       (test_missing_rail_label), and so does a diffusion that reaches no
       contact (test_diffusion_on_no_net). An unlabelled net is no longer a
       failure, because a stack's middle node has no label (G3).
   * - R7
     - The lowest working supply followed the settling window (about 0.7 V
       with 10 ns, 0.45 V with 1 us), while the levels held down to about
       0.13 V at tt and 0.15 V at ss. The dense sweep used the same test, so
       its agreement said nothing about the circuit. Below 0.7 V the ss
       corner is faster than tt but fails first on level.
     - Medium, because the study would report a window instead of a supply.
     - Working is judged on output levels. Each transient runs for ten times
       the measured delay and is doubled up to a fixed count. Both corners
       are searched and the higher minimum is reported. The dense sweep spans
       50 mV on each side in CI and 0.05 V to 0.60 V in the study run.
     - Covered in CI. atvorn.study.supply judges working on levels with a
       doubling window (up to 28 doublings from 2 ns), searches both corners
       and reports the higher minimum. In the supply stage of .ci/run on a
       clean clone of 32d0317 (2026-12-19), the bisected lowest supply
       equalled the 5 mV sweep 50 mV on each side for the three cells at
       both corners: INV_X1 0.115 V (tt) and 0.175 V (ss), NAND2_X1 0.140 V
       and 0.205 V, NOR2_X1 0.135 V and 0.210 V. tests/test_supply.py holds
       the agreement rule (one step apart passes, two fail). The full study
       window of 0.05 V to 0.60 V was run by `make study` (sources at
       6ca03fd, 3021 ngspice runs), and the bisection agreed with the sweep
       there too for the three cells at both corners, as the supply study
       datasheet reports.
   * - R8
     - Fitted at Vds = VDD, the thesis model gave 0.071 pA for a NAND2 stack
       (A=0, B=0) at tt against 0.025 pA measured, 2.8 times too high,
       because it has no drain-induced barrier lowering.
     - Medium, because stacked states would be overestimated.
     - The fit lowers the threshold with drain bias (Vth = Vth0 - eta Vds,
       as in the thesis). States with one off device in each conducting
       path must agree within a factor of 2, and stacked states are reported
       beside them.
     - Not built yet. The leakage model study, its report and its test
       (release 0.1).
   * - R9
     - Release 0.2 asks for the delay and leakage of each cell beside the
       nearest sg13g2_stdcell cell, and no part of the plan produced them.
     - Medium, because a release requirement had no owner.
     - A comparison step reads the typ and slow Liberty files of the kit and
       adds to each datasheet a context table that names the supply of the
       kit.
     - Not built yet. The kit comparison, with a datasheet test that each
       cell has its kit row (release 0.2).
   * - R10
     - The critical-charge study (about 290 node states, 7 to 10 runs each,
       two corners) had no budget row and was as large as characterisation.
     - Medium, because a stage as large as characterisation had no place
       in the 60 min limit.
     - Each search starts from C_node x swing, which brackets the factor of 2
       in about four runs, and one deck per cell and state is reused with
       alterparam. The study has a row of 10 min on 2 cores.
     - Not built yet. The stage timer of the hardening study in .ci/run
       (release 0.3).


3 Cases of the Second Review
============================

The cases found by the second review are listed below in the same form. Each
fix is now part of the design description of the parts not yet built.

.. list-table:: Second review
   :header-rows: 1
   :widths: 5 27 12 30 26

   * - No.
     - Case
     - Severity
     - Fix or reason
     - Covering test or run
   * - S1
     - A .nodeset is only a starting guess, and the operating point after a
       transient is solved again from scratch. DFFR_X1 at RN=1, CLK=0, D=0
       with Q=1 wanted can therefore settle at Q=0 with all nodes on rails.
       The 10 % rail test accepts that point, and the leakage state check
       repeats the same kind of measurement.
     - High, because the leakage of the opposite state would be written
       under the wrong when condition.
     - The characteriser and the leakage state check reject any operating
       point in which Q or a storage node is not at the rail that the named
       state requires.
     - Not built yet. The leakage state check will carry a case whose latch
       settles at the opposite value, which must fail (release 0.1), and
       DFFR_X1 is measured from release 0.2.
   * - S2
     - A DICE latch recovers from a hit on one node and flips only when two
       particular nodes collect charge together. Injection at single nodes
       cannot find those pairs, and none of its results depends on distance,
       so it cannot set their spacing.
     - Medium, because DICE cells come only in release 0.3.
     - Charge is also injected at node pairs at the same time, with a stated
       model of the shared charge against distance. The least separation of
       each sensitive pair is derived from that model and checked in the DICE
       layout.
     - Not built yet. The hardening study (release 0.3).
   * - S3
     - The arcs of DFFR_X1 are CLK to Q and RN to Q only, so edges that leave
       Q unchanged carry no energy. An idle flip-flop switches about 10 fF of
       clock load at 3.3 V, which is 109 fJ a cycle (109 nW at 1 MHz).
     - High, because the missing power is far above the leakage of the
       cell.
     - The energy of CLK, D and RN edges that leave Q unchanged is measured
       in each state and written as internal_power of those pins. It is not
       counted again in the CLK to Q energy.
     - Not built yet. The characteriser with DFFR_X1 (release 0.2).


4 Findings of the First Build
=============================

The first build of INV_X1, TAP and FILL measured what the plan had stated
differently. Both findings are listed below.

.. list-table:: First build
   :header-rows: 1
   :widths: 5 27 12 30 26

   * - No.
     - Case
     - Severity
     - Fix or reason
     - Covering test or run
   * - F1
     - Ring contacts were placed at 0.34 um from each corner inward, which
       left one wider gap in each side (0.49 um in INV_X1 at 16 tracks and
       0.615 um at 18 tracks), and the rule of at most 0.34 um was listed
       as unmet.
     - Low, because only the contact pitch of the rings was affected.
     - Each side's contacts sit at exactly the kit's least pitch (Cnt.a +
       Cnt.b) and are centred on the side, so the remainder lies at its two
       ends. The top and bottom rows run between the left and right sides,
       so no corner contact belongs to two sides. The area is unchanged.
     - Covered. test_ring_contact_pitch_max (tests/test_device.py) passes
       unchanged, without its former xfail marker. The largest gap between
       ring contacts is 0.34 um in every cell and routing case, and
       signoff's drc, lvs and abutment passed on the cells.
   * - F2
     - The plan's three trunks at N = 16 left out the gate contact's Metal1
       pad, which needs 0.525 um to its ring. The channel held two trunks.
     - Medium, because DFFR_X1 needs four.
     - The ring rows hold the gate pad inside the ring, and the channel's
       tracks are counted between the ring metal of the two rows. The row
       height study counts trunks in that channel.
     - Covered by the same run and tests as R4. At N = 18 the floorplan
       holds four trunk tracks, and the routed density of DFFR_X1 equals
       them.


5 Cases of the Review of the Changes
====================================

The changes above were given to one more reviewer with the requirements
and the whole plan, who worked cases with small ngspice runs on the kit's
hv models, one OpenROAD run and one configuration check. The five cases are
listed below in the same form.

.. list-table:: Review of the changes
   :header-rows: 1
   :widths: 5 27 12 30 26

   * - No.
     - Case
     - Severity
     - Fix or reason
     - Covering test or run
   * - G1
     - The supply study's hand comparison was to catch a swapped edge on
       delay. The two delays of INV_X1 differ by 2 %, so swapped they still
       agree with the hand values within a factor of 1.5.
     - Medium
     - A swap is caught on energy per edge, where the rising output draws
       about C V^2 from the supply and the falling output far less. The
       delay comparison checks magnitude only.
     - Covered. The hand comparison of INV_X1 at tt and 3.3 V runs in the
       supply stage of CI. In the run at 32d0317 it measured 133 ps (tphl)
       and 129 ps (tplh) against hand values of 133 ps and 124 ps, and
       226.9 fJ on the rising output against a C V^2 of 263.2 fJ, with
       -7.7 fJ on the falling output. tests/test_supply.py shows that a
       doubled energy and swapped edge energies both fail. Note that the
       falling edge's energy is negative, so its bound of a quarter of
       C V^2 is met with room, and the swap is caught on the rising edge.
   * - G2
     - NOR2_X1 sized to the inverter's effective resistance leaks 221 pW to
       230 pW at ss, over the first ss limit of 200 pW, and its schematic
       FO4 delay left no room for extraction.
     - Medium
     - The limits were set from schematic runs of the sized cells with
       about 20 % room (300 ps and 5 pW at tt, 450 ps and 300 pW at ss).
     - Covered. The FO4 bench (atvorn.bench.fo4) runs under signoff at
       both corners with a spec row per figure and corner. In the signoff
       run at 37905f5 (2026-12-19) the slowest and leakiest X1 cell was
       NOR2_X1 at ss, with 325.2 ps against 450 ps and 230.2 pW against
       300 pW. Every limit was met, and the figures are in the
       specification datasheet.
   * - G3
     - On the routed block a net crosses between cells on Metal3, so an
       extraction of Activ to Metal2 splits every net, and internal stack
       nodes have no label, so failing every unlabelled diffusion would fail
       every NAND2.
     - Medium
     - Supply nets are found by the rail labels and every other connected
       piece is a signal net. On the block the extraction will cover every
       routed layer, with names from the DEF.
     - Covered. test_stack_node_is_a_signal_net and
       test_generated_cells_pass (tests/test_spacing.py) check NAND2 stack
       nodes without labels like any other net. On the block, the check
       extracts every routed layer up to TopMetal2 and names nets from the
       DEF. test_net_across_a_routed_layer_is_one_net sees a net joined on
       Metal3 (and on Metal4 to TopMetal2) as one net, and
       test_extraction_to_metal2_splits_the_net shows the split that the
       finding describes. The block's 358 nets matched the DEF and the
       cells' netlists in the run of 2026-12-19.
   * - G4
     - OpenROAD's tapcell -distance D staggers rows and leaves 2D between
       taps in a row.
     - Medium
     - The flow gives half the policy's spacing, and a test reads the DEF
       for every tap-to-tap and row-end gap.
     - Covered. The block flow places TAP with its own loop at both row
       ends and evenly between, and atvorn.checks.block reads the DEF for
       every tap-to-tap and row-end gap in `make block`.
       test_gap_at_the_limit_passes and test_gap_just_past_the_limit_fails
       (tests/test_block.py) hold the 20 um limit. In the run of 2026-12-19
       the widest gap between neighbouring taps was 17.28 um.
   * - G5
     - Replacing the listed ring contact case with a test of a new rule would
       swap a failing case for a passing one.
     - Low
     - Withdrawn with F1. The rule is kept and met, and the same case
       passes.
     - Covered as F1.


6 Cases of the Review of the Simulation Layer
=============================================

The shared simulation layer (doc/simulation.md) was given before it was
built to one reviewer with the requirements of the change and the plan. The
reviewer ran small ngspice decks on ngspice-45 and the extracted INV_X1,
NAND2_X1 and NOR2_X1, and ran no characterisation, supply stage or CI. The
six cases are listed below in the same form.

.. list-table:: Review of the simulation layer
   :header-rows: 1
   :widths: 5 27 12 30 26

   * - No.
     - Case
     - Severity
     - Fix or reason
     - Covering test or run
   * - D1
     - A transient that ngspice aborts with "Timestep too small" exits
       with status 0, prints "tran simulation(s) aborted", and its measures
       and integrals end at the abort with finite values. No condition of
       the design caught it, so a wrong energy could reach Liberty.
     - High
     - The log reader fails a run on "Timestep too small" and on
       "simulation(s) aborted" as on an error line, and the pool deletes
       every table a task names before the run.
     - test_aborted_transient_fails_though_it_prints_every_value runs
       tests/cases/spice/aborted.sp in ngspice, and
       test_stale_table_of_an_earlier_run_is_not_read
       (tests/test_spice.py).
   * - D2
     - A study item that submits its runs to the same executor that runs
       the items waits for ever once every worker holds an item.
     - Medium
     - An item runs its decks one at a time through the pool, which lends
       a free worker folder for each run and holds none while the item
       waits, so items cannot block each other.
     - test_items_that_run_their_own_decks_do_not_wait_on_each_other runs
       two items of three runs each on one worker (tests/test_spice.py).
   * - D3
     - Liberty ranks ^ above &, unlike Verilog, so a function text copied
       from cell.toml can mean another function in Liberty, and MUX2_X1's
       ?: cannot be written at all.
     - Medium
     - The Liberty text is written from the parsed tree, with every
       operand that is another binary operation in parentheses and ?:
       written out. INV_X1, NAND2_X1 and NOR2_X1 come out as before.
     - test_liberty_text and
       test_liberty_text_means_the_same_whatever_the_precedence
       (tests/test_logic.py), and the rebuilt check of the Liberty files
       in CI.
   * - D4
     - DFFR_X1 needs a state variable in its function and leakage
       conditions, and the low end of a setup search is a run whose
       measure of Q fails, which the strict reader would make a run
       failure.
     - Medium
     - Reason. Storage is the subject of the DFFR_X1 work, which adds the
       state names to the parser. Its searches will judge capture from
       values that every run prints, so the reader stays strict.
     - Not built yet. plan:cell:DFFR_X1 and plan:char:sequential stay in
       signoff/pending.
   * - D5
     - A DC pre-check as a separate ngspice run costs about 0.5 s a
       point, about 320 runs in CI, on a stage already over its budget.
     - Low
     - The DC sweep runs ahead of the transient in the same ngspice run,
       once per stage of a point, in the first run of its rising edge. A
       sweep in every run cost about 0.4 s more per run at low supply.
       The supply stage of a CI run at fcef327 took 305 s on 8 cores with
       a sweep in every run, and `make supply` at de89109 took 271 s on
       the same machine with one sweep per stage, both in 641 runs.
     - test_dc_level_just_outside_fails_the_point_at_once,
       test_dc_level_just_inside_lets_the_point_run,
       test_dc_level_fails_before_the_window_would_double and
       test_dc_states_are_swept_once_per_stage (tests/test_supply.py). The
       time of the supply stage is in doc/ci_times.md.
   * - D6
     - The import table left out char/hand.py, which uses the supply
       study's bench and keeps traces through a subclass of its runner.
     - Low
     - The table names it, and the hand comparison keeps its traces by
       wrapping the pool's run.
     - test_recorder_keeps_tables_by_deck (tests/test_hand.py), and
       test_benches_stand_on_the_layer (tests/test_spice.py) for hand.py.

The reviewer also noted that the design did not say which sensitised state
sets the drive bench's stage. The drive benches now run every state (F1 in
section 10), and the order of the states is in section 4 of the
simulation layer document, held by
test_first_state_is_the_first_input_with_the_sides_counted_up
(tests/test_logic.py), test_first_stage_is_the_first_rising_arc and
test_drive_stages_are_the_states_of_the_arcs (tests/test_char.py). One deck of the reviewer's, an ideal
current switch that oscillates, ran on until it was stopped. ngspice-45
bounds no total count of time points (`.option itl5` is ignored), so such a
deck is not stopped by the layer, and the cells' benches hold no such
element.

7 Findings of the Review of the Sizing Plan
===========================================

Two findings of the review of the sizing and leakage plans bear on the
sizing study, K2 and K5 (sizing part). The plan was changed for both before
the study was built, and each is listed below with the test or run that
covers it. K5's DFFR_X1 part and K3 belong to the flip-flop and leakage
model work, which is not built yet.

.. list-table:: Review of the sizing plan
   :header-rows: 1
   :widths: 5 27 12 30 26

   * - No.
     - Case
     - Severity
     - Fix or reason
     - Covering test or run
   * - K2
     - A self-loaded FO4 delay barely moves with width, while each 10 %
       of L adds about 19 %, so a search that raised Wn whenever the delay
       broke its bound never ended from about 1.5 times the least L, and
       the rise/fall search with Wp capped at six times its minimum could
       not reach a ratio of 1 once Wn passed about 0.7 um.
     - High
     - Wn runs from 0.30 um to the nmos finger limit and Wp from its
       minimum to six times it, both by count, and Wn is raised only when
       no Wp gives the ratio. An L with no ratio point or whose inverter
       misses 90 % of the FO4 limit is recorded as infeasible, and the
       sweep stops at the first infeasible L after a feasible one. The CI
       recheck uses the chosen step's neighbours in the sweep, one at
       either end.
     - test_choose_first_step, test_choose_last_feasible_step,
       test_choose_skips_step_without_ratio_point,
       test_choose_nothing_feasible, test_swept_and_ended,
       test_width_values and test_neighbours (tests/test_sizing.py). The
       run of `make sizing` in doc/sizing.md stopped at step 4, the first
       step whose INV_X1 misses the bound, in 228 ngspice runs.
   * - K5
     - The inverter is sized to a rise/fall ratio within 0.9 to 1.1, so
       its pull-up and pull-down R_eff differ by about 10 % and still
       agree after a swap of the two.
     - Medium
     - R_eff is compared per device type as R_eff x W against the average
       V/I of a separate ngspice Id-Vds sweep of the device at
       Vgs = VDD over the same swing, within a factor of 1.03 (finding R1
       below). The nmos and pmos figures differ by 2.3 to 1, so a swap of
       the two R x W fails.
     - test_swapped_devices_miss, test_swap_is_outside_the_dc_factor,
       test_doubled_reff_misses_the_rc_model, test_run_doubled_reff_misses
       and test_real_sweep_of_the_nmos (tests/test_reff_hand.py), and
       `make hand-comparison` in CI.

Building the study found three places where the plan differed from the
thesis or from the kit. The thesis defines t_rise and t_fall as the 10 %
to 90 % times of the output, not as propagation delays, and the search
uses them (a first sweep on delays chose Wp 0.63 um, the sweep on output
times 0.75 um). The thesis writes its RC model as t_p = R C with C the total
capacitance at the output node (section 2.3.1, equation 2.21), not as
t_p = 0.69 R C. With the FO4 load alone and the 0.69 factor, the measured
R_eff came to 0.57 and 0.55 of the model, outside the factor of 1.5. The
hand comparison is gated on equation 2.21 and prints the 0.69 form, not
gated, beside it. The higher leakage of a schematic INV_X1 (1.19 pW
against 0.66 pW extracted at A=1 and tt) came from the model's pre_layout
switch, not from missing diffusion figures, and the study's netlists carry
pre_layout=0 as the extracted ones do.

8 Cases of the Review of the Sizing Study
========================================

The sizing study was given, after it was built and before it landed, to
one reviewer with the requirements of the change, the plan's section on
sizing and the thesis. The review was held after the build, not before
it, because the study followed the plan's design. The reviewer read the
study's datasheet and code, wrote a failing case for each finding and ran
seven ngspice runs of its own, and ran no sweep, recheck or CI. The eight
cases are listed below in the same form.

.. list-table:: Review of the sizing study
   :header-rows: 1
   :widths: 5 27 12 30 26

   * - No.
     - Case
     - Severity
     - Fix or reason
     - Covering test or run
   * - R1
     - R_eff x W was compared with the DC sweep of the same device times
       the same W, so W cancels. The two R_eff differ by about 7 %, and a
       swap of the two R_eff values passed within the factor of 1.25.
     - High
     - The factor is 1.03. The two sides agree to 0.2 % at the chosen
       sizes, and a swap of the R_eff values moves each row by the 7 %
       gap. Below a 3 % gap a swap would not show, and it would then move
       the sizing targets by less than 3 %.
     - test_r1_swapped_reff_values_miss_the_dc_sweep and
       test_r1_whole_comparison_fails_on_a_swap
       (tests/test_review_sizing.py).
   * - R2
     - The requirement gates R_eff against t_p = 0.69 R C within a factor
       of 1.5, and the pmos row lies outside it (0.623).
     - Low
     - Reason. The thesis writes the model as t_p = R C with C the total
       capacitance at the output (section 2.3.1, equation 2.21), and the
       comparison is gated on that form. The 0.69 rows are printed and
       not gated, and section 7 gives the reason.
     - test_r2_requirement_model_within_factor stays as a listed miss
       (strict xfail).
   * - R3
     - The study reused a model header left in its folder by an earlier
       run, and two steps run side by side could race on its first write.
     - Medium
     - Every run writes the header of each corner before any deck, and a
       deck asks for a header only from that run.
     - test_r3_header_follows_the_kit (tests/test_review_sizing.py).
   * - R4
     - The committed datasheet named a ratio of delays while the search
       used 10 % to 90 % times, and nothing compared the datasheet with
       its generator.
     - Low
     - The study writes a record of the sweep (doc/sizing.json) and the
       datasheet is written again from it by `python -m
       atvorn.study.sizing --report`. A test compares the committed
       datasheet and plot with the text written from the record.
     - test_r4_datasheet_names_the_ratio_it_measured
       (tests/test_review_sizing.py) and
       test_committed_report_is_written_from_its_record
       (tests/test_sizing_report.py).
   * - R5
     - The recorded tries and the datasheet's run count followed the
       worker count, because whole batches were recorded.
     - Low
     - A batch is recorded up to its first width in the band.
     - test_r5_tries_do_not_depend_on_workers
       (tests/test_review_sizing.py).
   * - R6
     - An L without a ratio point was recorded with no figures.
     - Low
     - Such an L is recorded with the figures of the width whose ratio
       lies nearest the band, and its reason names that width.
     - test_r6_no_ratio_point_recorded_with_figures
       (tests/test_review_sizing.py) and test_closest_try
       (tests/test_sizing.py).
   * - R7
     - DFFR_X1's slave input pulls s1 down through XMN7, XMN5 and XMN6,
       three nmos in series sized as n1 and n2, so that path's R_eff is
       1.59 times the inverter's.
     - Low
     - Reason. The roles follow the routing case of DFFR_X1, whose
       transmission gate paths the flip-flop's own work sizes, with
       plan:cell:DFFR_X1 still open in signoff/pending.
     - test_r7_dffr_slave_path_sized_for_its_depth stays as a listed miss
       (strict xfail).
   * - R8
     - A zero or negative mean leakage was taken as a figure and won the
       choice.
     - Medium
     - A delay or leakage at or below zero is refused.
     - test_r8_garbled_leakage_sign_fails (tests/test_review_sizing.py)
       and test_figure_refuses_zero (tests/test_sizing.py).

The reviewer also noted that the sizing targets reused the signoff
netlists whenever they existed, which could carry a drawing older than
the cells. The study now extracts the three cells into its own folder
whenever the cells change. The INV_X1 rows of the datasheet's comparison
with the extracted cells agree by construction, and the datasheet says so.


9 Findings of the Review before the Repair
==========================================

After the sizing study landed, a review of the whole repository found
eight things to repair before the leakage model and the release 0.2 cells
were added. Three of them are faults of the design, P1 to P3 below. The
same repair also takes up three findings of the review of the repair,
AOI21_X1, MUX2_X1 and datasheet plans (L2, L4 and L5), which bear on parts
built before it. Each is listed with the test or run that covers it.

.. list-table:: Review before the repair
   :header-rows: 1
   :widths: 5 27 12 30 26

   * - No.
     - Case
     - Severity
     - Fix or reason
     - Covering test or run
   * - P1
     - `python -m atvorn.char.hand` printed MISS and still exited with 0,
       so `make hand-comparison` could not fail on the energy or
       capacitance rows, and a new miss would have passed CI unseen.
     - High, because a hand comparison is the only check of a figure that
       signoff does not simulate again.
     - Every hand comparison gives each gated row a key under its own
       prefix (hand:char, hand:reff, hand:supply) and is judged by
       atvorn.pending against signoff/pending. A miss passes only when
       the file holds a row of exactly its key, and a listed row whose
       comparison now agrees, or that names no row of the comparison,
       fails as stale. A missing or garbled pending file fails.
     - test_unlisted_miss_fails, test_listed_miss_passes,
       test_listed_row_that_now_agrees_is_stale, test_garbled_file_fails
       and test_missing_file_fails (tests/test_pending.py),
       test_run_swapped_energies_fail and test_run_doubled_energy_fails
       (tests/test_hand.py), test_main_exit_code and
       test_main_garbled_pending_file (tests/test_reff_hand.py), and the
       supply study's tests of its gate (tests/test_supply.py). On a
       scratch copy with one hand figure doubled, `make hand-comparison`
       named hand:char:energy:fall as an unlisted miss and failed.
   * - P2
     - The falling output's internal energy of INV_X1 was -1.658 fJ from
       the characteriser against -1.080 fJ by hand, 1.54 times, outside
       the factor of 1.5.
     - Medium, because signoff compares only the sum of a pin's rise and
       fall energy, so each edge rests on this comparison alone.
     - Both figures book the same charges to VDD, the charge that A
       couples into VDD through the pmos gate and the A to VDD capacitor
       included. The hand value came from the supply study's bench, in
       which four INV_X1 inputs load the output, and with that load the
       pmos source returns 0.171 fC less to VDD than with a capacitor of
       the same charge over the swing. The net VDD charge of the falling
       edge is only -0.50 fC, so the load moved it by a third. The hand
       value is now a second run of the extracted cell from the same
       ideal ramp into the same capacitor, with each rail terminal and
       the input on a source of its own, and both edges agree within
       0.1 %. The four-input figure is printed beside it and not gated.
       The comparison checks the characteriser's booking, window, load,
       leakage and edge, not the device physics, because both runs use
       the same elements and models.
     - test_split_books_every_rail_terminal, test_charge_balance_limit,
       test_run_swapped_energies_fail and test_run_doubled_energy_fails
       (tests/test_hand.py), and `make hand-comparison` in the
       characterise stage of CI. The characterisation datasheet gives
       the charges of each source.
   * - P3
     - atvorn.layout.device.least_fingers split a 1.43 um device at a
       0.70 um limit into 11 fingers of 0.13 um, below the kit's least
       width of 0.30 um, because it looked only for equal fingers on the
       5 nm grid.
     - Medium, because the row height study refused such candidates for
       a reason that was the splitter's, not the template's.
     - The fewest fingers no wider than the limit are taken, and a width
       with no equal split at that count is rounded up by less than one
       grid step per finger (1.43 um becomes three fingers of 0.48 um).
       The drawn width is the rounded one in every view. A finger below
       the least width, or a limit below it, is refused. The least width
       is that of a contacted finger from the kit's rule table. The
       R_eff study takes its candidate widths from the same split. Every
       cell drawn today splits exactly and is unchanged.
     - test_exact_and_rounded_splits,
       test_width_without_equal_split_is_rounded_up,
       test_split_below_least_width, test_limit_below_least_width,
       test_sizing_table_splits_exactly and
       test_netlists_split_exactly (tests/test_fingers.py). A run of
       `make row-height` on two workers at commit cffac78, with the new
       split, chose the template of spec/template.toml (18 tracks,
       0.60 um and 1.40 um, 758.42 um2).
   * - L2
     - A rebuilt file that names the commit of its run can never equal
       the committed one, so doc/cells.md, which named one, would fail
       signoff's rebuilt check on every landing.
     - High
     - Files that CI rebuilds and compares carry no date and no commit,
       and their header says that they are rebuilt from the sources of
       their own commit. A document written from a committed record of
       a run names the run that the record holds: doc/index.md names the
       characterisation run recorded in the store, not the commit at
       which the report is written.
     - test_rebuilt_file_holds_no_date_or_commit and
       test_rebuilt_header_says_so on every file of the [[rebuilt]]
       entries of signoff/atvorn.toml, test_index_report_names_the_stored_run,
       test_committed_index_report_names_a_characterisation_run and
       test_sizing_report_names_the_record_run
       (tests/test_provenance.py), and signoff's rebuilt check in CI.
   * - L4
     - The supply stage took 271 s on 8 cores of one machine and 157 s on
       8 cores of another, and stage times move by about a third within a
       day, so a budget row closed on one favourable pinned run would be
       over budget on the next machine.
     - Medium
     - A budget row leaves signoff/pending only when its stage takes at
       most two thirds of its budget in a run pinned to two cores. The
       supply study now loads each FO4 chain once into an ngspice session
       and runs every point in a forked copy of it, and a repeated run
       takes its first result. Its figures are unchanged.
     - plan:budget:supply_stage in signoff/pending. The supply stage took
       128 s in the CI run pinned to two cores at commit f95edec, against
       190 s at b2d1f49 before the change, and stays over the 120 s that
       would close the row. The CI Stage Times document gives both runs.
   * - L5
     - A rule that no two modules import each other misses a ring of
       three.
     - Low
     - The test fails on any cycle of the package's import graph, at any
       depth of a module's source. No module of char/ imports a study.
       The sizing study and its report now share a module of bounds,
       device roles and sized tables instead of importing each other.
     - test_package_has_no_import_cycle,
       test_characteriser_imports_no_study,
       test_ring_of_three_is_a_cycle and
       test_ring_of_three_modules_is_found_in_files
       (tests/test_spice.py).


10 Faults Found after the Repair
================================

The fault below was found in the built library after the repair of
section 9.

.. list-table:: After the repair
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Case
     - Severity
     - Fix or reason
     - Covering test or run
   * - F1
     - The ss slew index ended at 1931 ps, below NOR2_X1's 1957 ps output
       rise through input B at 16 unit loads.
     - Low
     - The drive benches switch every input.
     - tests/test_index_end.py
