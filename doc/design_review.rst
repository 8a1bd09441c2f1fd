.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings, their fixes and their cover
.. ---------------------------------------------------------------------------

==========================
taucompare design review
==========================

1 Scope
=======

This table holds every finding of the review of the architecture, and of later reviews of the plan. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the covering part is built in a later stage, the row names its line on the pending list (``signoff/pending``). Findings B2 and C4 of the architecture review repeat A2 and B4 and share their rows.

2 Architecture review
=====================

The findings of the architecture review are listed below, in its own order.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - A1
     - The machine sets ``PDK=sky130A``, so the kit's ``.spiceinit`` looks for ``psp103.osdi`` under the wrong kit and every deck fails.
     - high
     - ``Kit.environment()`` sets ``PDK=ihp-sg13g2``, ``PDK_ROOT`` and one OpenMP thread for every ngspice process, and both kit variables enter the cache key.
     - ``tests/test_runner.py::test_psp_loads_whatever_pdk_the_caller_sets`` runs a deck with ``PDK=nokit`` in the caller's environment, and the kit tests check the environment.
   * - A2, B2
     - A latch's arcs and constraints taken at the closing edge, where Q does not switch, so the relaxed point of ``sg13g2_dlhq_1`` fails and no setup is found.
     - high
     - Enable-to-Q at the opening edge, setup and hold from the data-to-Q pushout and the value held after closing, metastability from the closing edge.
     - ``tests/test_latch_delay.py`` runs both latch arcs of ``sg13g2_dlhq_1`` and ``sg13g2_dllrq_1`` in ngspice and checks their stimulus and timing types. ``tests/test_constraint.py`` checks the latch's reference edge, judged pin and timing types, and ``tests/test_constraint_gate.py`` searches the latch's setup and hold again between grid points.
   * - A3
     - The feedback-length fault could fail no check, since every tau check compared the patched circuit with itself.
     - high
     - The committed summary keeps the per-edge tau of ``sg13g2_dfrbp_1``, an own check recomputes it, and the patch goes into the project's netlist code.
     - ``tests/faults/feedback_length_doubled.patch`` doubles L of MP5 in the CDL reader, and its ``[[fault]]`` entry runs ``python -m taucompare tau-check`` against ``doc/metastability.csv``. On a patched copy at commit c42c321, ``tau-check`` gave tau of the rising D of ``sg13g2_dfrbp_1`` 77.09 ps against 63.22 ps (+21.9%). ``tests/test_metastability_gate.py::test_committed_tau_of_the_flip_flop_holds`` runs the same comparison on the tree in CI.
   * - A4, C1
     - The setup and hold budget was two to three times too low for the windows that the slowest ramps and the write cycle need.
     - high
     - Each point is costed from its own window, and CI builds a fixed sample of two cells.
     - ``python -m taucompare bench`` measures CPU seconds per nanosecond of window and parallel efficiency, and ``.ci/run`` prints the minutes of each item of the budget table.
   * - A5
     - Levelling from every pin put the reset-driven nets first and the slave a step late.
     - medium
     - Levels over channel-connected components from the switching inputs, held pins as constants, one stated rule inside a component.
     - ``tests/test_node_order.py`` on the printed orders of both sample cells (section 12, case N5).
   * - B1
     - A point that keeps the old value failed its measure and stopped the search before its first round.
     - high
     - Every point has an outcome read from the output's level at the window end and its peak. The deck measures a delay only where the output captured, so a kept point prints no failed measure.
     - ``tests/test_runner.py::test_outcomes_of_a_latch`` (captured, kept, crossed and returned, unresolved) and the outcome cases of ``tests/test_measure.py``.
   * - B3
     - A 20 ps bracket seeded from a neighbour passes at both ends, so the search stops at once.
     - high
     - A bracket that does not pass and fail is widened by doubling within the round limit, and seeds come from the project's own finished searches.
     - ``tests/test_bisection.py``: first brackets wholly on the passing side and wholly on the failing side widen and find the same value as one that holds it, in both directions. A bracket that never brackets fails, naming the search and every result it saw, and the round and widening limits are tested just reached and just passed. ``tests/test_constraint.py::test_search_without_a_bracket_names_cell_pin_edge_and_pair`` does the same through the constraint procedure.
   * - B4, C4
     - With event skipping, the loop nodes of a latch near balance fall asleep and every tail point freezes.
     - high
     - An unresolved run is a measured outcome, and the study reports the frozen offset d*(eps).
     - ``tests/test_motis_kernel.py::test_square_law_latch_freezes_at_a_large_eps_and_resolves_at_zero`` shows the freeze on two cross-coupled square-law inverters started 1 mV either side of balance, which resolve at eps = 0 and stay within 2.1 mV of each other at eps = 1 mV. On the cells, d*(eps) is built in stage 5 (section 13, cases L1 and L2).
   * - B5
     - A corner change kept the typical supply and temperature.
     - medium
     - Supply, temperature and comparison tables come from the corner's own kit Liberty.
     - ``tests/test_signoff_config.py::test_corner_matches_the_kit_header`` at the typical corner. The other corners are not built yet: ``todo:8:corners``.
   * - C2
     - A four-point constraint index cannot meet 3 ps between points.
     - high
     - Six slews an axis, closer at the fast end, with points added where the own gate needs them.
     - ``tests/test_constraint_gate.py::test_setup_and_hold_at_unseen_slew_pairs``, the own gate of Table 6, which runs in CI on the sample. Case S8 of section 6 gives its figures.
   * - C3
     - The CI sum left out items that CI runs.
     - high
     - The budget table lists every CI item with its time on two cores.
     - ``.ci/run`` prints the minutes of each item.
   * - C5
     - ``alterparam`` with ``reset`` reparses the deck for every point.
     - low
     - Points change their sources and load with ``alter`` and run without ``reset``.
     - ``tests/test_runner.py::test_one_circuit_parse_serves_every_point`` counts one ``Circuit:`` line in the log of a three-point deck.

3 Second review of the plan
===========================

A second review filed five cases against the plan by reading it. Each was tried by the shortest simulation or calculation that could show it. The ngspice runs were standalone decks made for this review, outside the project's runner, with the kit's PSP models at ``mos_tt``, 25 C, 1.2 V, 10 fF on each output and 50 ps edges. They are not kept in the repository, and only their figures are given here. No MOTIS or ITA run of a cell was made, since those methods are not built yet. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - A latch constraint point read one output transition after closing. The captured value reached Q of ``sg13g2_dlhq_1`` 83 to 294 ps after closing, so the rule passed lost data with D falling 36 to 140 ps before closing and would write a hold near -142 ps where the data is kept only beyond about -35 ps. The same rule failed setup points that captured. The case holds.
     - high
     - Capture is judged at the window end. A setup point passes when it captured, Q crossed once after the data edge and data-to-Q is within the pushout. A hold point passes when Q never crosses after closing and ends at the held rail. An output that crossed and came back is its own outcome, ``returned``, which counts as a failure.
     - The ``returned`` outcome is built and covered by ``tests/test_runner.py::test_outcomes_of_a_latch``. ``tests/test_latch_capture.py`` repeats the case with the project's runner. In its run with ``pytest -s`` at commit 83784b3, with D falling 40, 80 and 120 ps before GATE closes, Q ended at the new 0 and crossed 151, 69 and 26 ps after GATE, later than its own transition of 40, 16 and 15 ps. ``tests/test_latch_capture.py::test_capture_rule_fails_lost_data`` judges hold points of ``sg13g2_dlhq_1`` with D falling 36, 40, 80, 120 and 140 ps before closing by the built rule, and each fails with Q captured at the new value after closing.
   * - 2
     - Only one data edge would show the metastable tail on the capturing side. For ``sg13g2_dfrbp_1`` both data edges showed a capturing-side clock-to-Q that grows with ln(1/d), the keeping side never crossed, and the first crossing equalled the last. The case does not hold for this cell at 10 fF. The slopes of Q over 1e-12 to 1e-15 s were 60.9 and 58.4 ps against 64.2 ps at the master node, so the fit offsets must lie nearer the balance point.
     - medium
     - The tail is read from the last crossing, both sides of each edge are simulated, a side is fitted only where its last crossing grows, and the fit starts no further than 1e-13 s from balance.
     - ``tests/test_metastability.py`` covers too few crossings and a tail that does not grow. ``tests/test_metastability_gate.py::test_tails_fit_within_their_bound`` checks both sides of each data edge of the sample in ngspice. The fit starts at 1e-14 s (case M1 of section 7). Section 10 moved the tail from the last crossing of Q to the loop pair, on which every side of the five cells fits.
   * - 3
     - With event skipping the balance search lands on an edge of the frozen band. On a three-node square-law model in numpy with tau 68 ps, h 1 ps and eps 1 mV, the search converged 0.512 ps from the true balance and the tail from it was flat (307 to 374 ps against 332 to 790 ps without skipping). The case holds on the model and cannot be shown on the cells before the solver exists.
     - high
     - The balance point is searched at eps = 0 with the same h, skipping runs are measured only from it, d*(eps) is the largest offset that ends unresolved, and a search that meets an unresolved point stops and reports it.
     - ``tests/test_skip_band.py`` on a three-node square-law loop, whose bisection at eps = 1e-3 V ends on the edge of a frozen band 4.4e-13 s wide while the search at eps = 0 ends within its resolution of the balance point. Section 13 gives the cells (cases L1 to L3).
   * - 4
     - Repeating the stated update inside a step converges to DC. For one node with h g / C = 0.1 from 1 V, the sweeps gave 0.909091, 0.826446 and 0.751315 V and ran on towards 0 V. The corrected update gave the backward Euler value 0.909091 V at every sweep. The case holds.
     - high
     - Each sweep keeps the step's start voltage, v <- v + (h I - C (v - v_old)) / (C - h D), and ``ita`` is tested against a full backward Euler solve.
     - ``tests/test_motis_kernel.py::test_ita_keeps_the_step_start_voltage_in_every_sweep`` repeats the case with the kernel's sweep and gets 0.909091 V after each of three sweeps. ``tests/test_motis_proof.py::test_ita_equals_the_full_backward_euler_solve`` compares ``ita`` with a full backward Euler Newton solve of the four-inverter chain within 1e-9 V. The ``ita`` method on the cells was built in stage 5 (section 12).
   * - 5
     - T0 read with each edge's own tau (68 and 65 ps, clock-to-Q 200 ps at d = 1 ps) is 4.06e-11 s, and read with the common tau of 68 ps it is 8.30e-11 s, a ratio of 2.04. No check would see the difference. The case holds.
     - medium
     - T0 is the sum over both edges of exp(a_e / tau_e), each with its own tau, and it is checked at one settling time against a failure window found directly by ngspice bisection, within 30%.
     - ``tests/test_metastability.py::test_windows_t0_and_mtbf_by_hand`` checks T0 and MTBF against a hand calculation with sides of different tau, and ``test_swapped_edge_taus_change_the_mtbf`` shows a swap of the edges' taus moving the MTBF by more than a factor of 2. ``tests/test_metastability_gate.py::test_failure_window_against_the_direct_search`` compares the window of each data edge of the sample with one found by ngspice bisection, within its bound of 30% (section 10, cases E3 and L2). Before section 10, the window of ``sg13g2_dfrbp_1`` at 843.65 ps agreed with its direct search. The sides differ by +1.14% and -1.50% and cancel in the sum, and the bisection places each side within 0.34% (``python -m taucompare tau-summary --cellset sample`` at commit f9cc7f3).

4 Review of stage 1
===================

A review of stage 1 probed copies of main with planted changes and found twelve defects. Each is mended at its cause and covered by a test that fails on the unmended code, as listed below. Where a test name is given without a file, it lies in the file named in the same row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Defect
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - An accuracy gate could be parked. Gates were found by keywords, and every listed test became an expected failure whatever it raised, so a copy with twice the pin capacitance and a ``test:`` row passed the suite.
     - high
     - ``GATES`` in ``taucompare/pending.py`` names the three own gates of Table 6 by test node id. A ``test:`` or ``miss:`` row that names a gate, and a ``todo:`` row of a gate whose test exists, fail the suite. A listed test counts as an expected miss only when it fails an assertion.
     - ``tests/test_pending_list.py``, among them ``test_no_accuracy_gate_is_parked``, ``test_no_todo_row_stands_for_a_built_gate`` and ``test_only_a_failed_assertion_is_an_expected_miss``, which runs made-up listed tests that assert, crash and pass.
   * - 2
     - The kit's header has 50/50 thresholds, 20/80 slew points and a derate of 1, so swapped thresholds passed every test.
     - high
     - The tests read a made-up header, ``tests/cases/nokit_header.lib``, whose eight thresholds and derate all differ.
     - ``tests/test_thresholds.py``, the header tests of ``tests/test_kit.py`` and ``tests/test_liberty.py``, and the outcome tests of ``tests/test_measure.py``.
   * - 3
     - No test fed the convergence check a failed run, so a pattern cut to ``error`` passed.
     - high
     - The check is ``check_log`` in the runner. It also refuses ``too many iterations`` and ``can't occur``.
     - ``tests/test_convergence.py``: every failure line that ngspice 45 printed here, a committed clean log of a kit run that must pass, and a real deck that stops with ``Timestep too small``.
   * - 4
     - Nothing pinned the cache key or the single thread.
     - medium
     - None was needed in the key. The tests pin it.
     - ``tests/test_cache.py``: one changed byte of the netlist, the ``.spiceinit``, a model file or the deck options, and each kit variable, changes the key. ``test_ngspice_runs_on_one_thread`` reads both thread counts back from a real run.
   * - 5
     - An edited ``delay_ps`` in a cache entry reached the Liberty and made a table fall with load.
     - high
     - Each entry carries the SHA-256 of its lines. A bad entry is dropped with a message that names its file, and the deck runs again. The Liberty writer refuses a delay or transition table that falls with load, naming cell, arc, slew and both loads.
     - ``tests/test_cache.py::test_tampered_entry_is_dropped_and_run_again`` and ``tests/test_liberty.py::test_table_falling_with_load_fails``.
   * - 6
     - A failed run left the Liberty of an earlier run in ``build/lib/``.
     - medium
     - ``flow.run`` removes the library and the results table when it starts and writes them only after every step has succeeded.
     - ``tests/test_flow.py::test_failed_simulation_leaves_no_earlier_output`` and ``test_failed_library_writes_no_results``.
   * - 7
     - The capacitance reducer's checks of a missing, zero or negative charge, and the check of a function that is not a state, were reached by no test. Two asserts of the capacitance cross-check could not fail once the first had passed.
     - low
     - A short test reaches each path, and a hand calculation checks charge over swing. The two asserts are gone.
     - ``tests/test_capacitance.py``.
   * - 8
     - The index-error study and the settling time of the delay timeline assumed nanoseconds and picofarads.
     - medium
     - Both convert through the header's units, and the report's headings name them.
     - ``tests/test_units.py`` compares the timeline and the index error under the made-up header in ps and fF with the same physical values in ns and pF.
   * - 9
     - Tests ran OpenSTA and Yosys on the Liberty and refused ``arcs`` and ``reference`` rows, which ``signoff`` checks itself.
     - low
     - Those tests are deleted.
     - Not applicable.
   * - 10
     - ``cli.py`` and ``bench.py`` imported each other.
     - low
     - The set-up and the characterisation of a cell set moved to ``taucompare/flow.py``, which both call.
     - ``tests/test_flow.py::test_package_imports_run_one_way`` walks every import of the package and finds no cycle.
   * - 11
     - The README described more than was built and gave no way to set the number of parallel runs.
     - low
     - The README says what each command builds today and the verdict to expect. ``--workers N`` and ``WORKERS=N`` set the count, and 0 means one a core.
     - ``tests/test_flow.py::test_workers_option`` and ``test_workers_reach_the_simulator``.
   * - 12
     - A cell described in ``config/cells.toml`` but not in the study's list gave a misleading error.
     - low
     - The message names the study's list and its file.
     - ``tests/test_flow.py::test_described_cell_outside_the_study_names_the_list``.

5 Findings of the project's own runs
====================================

The study of the delay index, ``python -m taucompare index-error``, simulates every table of ``sg13g2_dfrbp_1`` again halfway between grid points in both axes. With seven loads, the ``fall_transition`` of Q_N at a slew of 0.25 ns and a load of 5.5 fF lay 5.38% (2.80 ps) from ngspice, past the bound of 5% or 2 ps. A load of 0.004 pF was added, and the worst midpoint of any table now uses 0.34 of its bound. ``doc/index_error.md`` gives the figures and the run that made them.

6 Review of stage 2
===================

Stage 2 builds setup and hold by lockstep bisection and the latch arcs. Its own runs and probes found the cases below, which changed the plan of sections 4.5 and 6.3 in the ways given. Each row names the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - A 2.5074 ns slew is a 4.18 ns ramp, so a data edge whose crossing lies ``relaxed_ns`` ahead of the clock still moves when the clock switches, and the relaxed clock-to-Q of the slow slews is not relaxed.
     - medium
     - The relaxed point's data ramp ends ``relaxed_ns`` before the reference crossing. ``relaxed_ns`` is 0.5. The probe of setup points that chose it was not kept, so its figures are not given.
     - ``tests/test_constraint.py::test_relaxed_data_ramp_ends_ahead_of_the_reference``.
   * - S2
     - With slow data and a negative hold, the data edge that sets the new value and the one that removes it overlap, which the stimulus refuses.
     - high
     - A flip-flop hold point sets the new value by a ramp that ends ``relaxed_ns`` before the reference crossing or a gap before the removing edge starts, whichever is earlier. Where the reset keeps Q at the old value, D holds the new value from t = 0 and has no setting edge.
     - ``tests/test_constraint.py::test_flip_flop_hold_sets_data_long_before`` and ``test_offset_runs_between_threshold_crossings``, over every kind, edge and cell at four offsets on the made-up header.
   * - S3
     - A latch hold point whose data moves before closing changed Q before the closing edge, so no crossing followed it and the crossing measure failed in ngspice.
     - high
     - A latch hold point is judged from the earlier of the closing edge and the data edge, and the crossing measures run only when the end level and the peak show a crossing.
     - ``tests/test_constraint.py::test_latch_hold_passes_only_when_q_stays`` and ``tests/test_latch_capture.py::test_capture_rule_fails_lost_data``.
   * - S4
     - Two commands on one build folder emptied each other's run folders under a running ngspice, and a point then printed no result line.
     - medium
     - A batch of decks holds a lock on ``build/runs/batch.lock``, so two processes take turns.
     - ``tests/test_batch.py::test_batch_waits_for_another_process_on_the_build_folder``.
   * - S5
     - The cache key held the netlist's path, so a planted-fault copy of the project found no entry and ran the whole sample again.
     - medium
     - The key takes the netlist's bytes and not its path.
     - ``tests/test_cache.py::test_netlist_in_another_folder_keeps_the_key``.
   * - S6
     - The write cycle of ``sg13g2_dlhq_1`` left Q on its way to 0 at a 300 fF load when GATE opened again, so GATE to Q at that load lay hundreds of ps from signoff's ``arcs`` measurement.
     - high
     - The write cycle waits for the load's settling time before the measured edges.
     - ``tests/test_latch_delay.py::test_write_cycle_settles_before_a_heavy_load_opens``, which compares GATE to Q at the largest load with a point whose gaps are 10 ns longer, within 2 ps.
   * - S7
     - A configuration value of ``nan`` or ``inf`` passed every range check, since every comparison with it is false.
     - medium
     - Every number of the configuration must be finite.
     - ``tests/test_config.py::test_nonfinite_constraint_value_names_key``.
   * - S8
     - Six slews an axis, spaced closer at the fast end, missed the 3 ps bound at unseen pairs. That index was tried on a tree before commit 84aef1b and was not kept, so the run cannot be named and its errors are not given.
     - high
     - The index has ten data slews and nine clock slews, spaced by the curvature of the six-point tables so that each axis keeps near 1.5 ps at mid-interval. ``config/sg13g2_tt.toml`` says which points were added and why. ``python -m taucompare constraint-gate --cellset sample`` at commit c42c321 then gave a worst error of 1.48 ps over its 32 values. The larger index costs about 2.5 times the points of the six-point one, which section 9 of the architecture did not plan, and ``doc/budget.rst`` gives the measured cost.
     - ``tests/test_constraint_gate.py::test_setup_and_hold_at_unseen_slew_pairs``.
   * - S9
     - A review of the stage found planted changes that passed every test without ngspice: the thresholds of the constraint measure lines swapped, the relaxed delay keyed by the data edge instead of the value taken, the gate's bound set to 30 ps or made one-sided, a latch point judged from the wrong edge, and a window cut short.
     - high
     - Short tests reach each of them.
     - ``tests/test_thresholds.py::test_constraint_measure_lines`` on the made-up header, ``tests/test_constraint.py::test_relaxed_delay_follows_the_value_taken``, ``test_relaxed_point_that_did_not_capture_fails``, ``test_latch_hold_is_judged_from_the_earlier_of_closing_and_data``, ``test_setup_and_flip_flop_points_are_judged_from_their_reference`` and ``test_window_ends_one_settling_time_after_the_last_edge``, and ``tests/test_constraint_gate.py::test_bound_holds_on_either_side``.
   * - S10
     - The waves of the searches never ended for an arc off the constraint index.
     - medium
     - Such an arc fails at once, by name.
     - ``tests/test_constraint.py::test_arc_off_the_index_has_no_wave``.
   * - S11
     - The netlists were rewritten in place, so a command reading them while another wrote them could find an empty file.
     - low
     - Each netlist is written to a file of its own and renamed over the old one.
     - ``tests/test_flow.py::test_netlists_are_written_whole`` holds the earlier file open while the netlists are written, and reads its old text back.

7 Review of stage 3
===================

Stage 3 builds the balance search, the tail fit, T0, MTBF and their checks on the ngspice reference. Its runs and a review of its code found the cases below. Each row names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - M1
     - With fit offsets from 1e-17 to 1e-13 s, the rising D of ``sg13g2_dfrbp_1`` gave a residual of 2.09 ps, 0.09 ps past the bound of 2 ps, since the local slope of its tail is 61.2 ps between 1e-14 and 1e-13 s against 63.7 ps between 1e-17 and 1e-16 s (``tau-check`` at commit c42c321 with the fit offsets extended to 1e-13 s).
     - high
     - The fit starts at 1e-14 s, inside the architecture's limit of 1e-13 s, and its residual is then 0.72 ps. The bound was not changed.
     - ``tests/test_metastability_gate.py::test_tails_fit_within_their_bound``.
   * - M2
     - On a rising D of both latches and a falling D of ``sg13g2_sdfbbp_1``, Q creeps across half the supply while the loop still hangs, so the last crossing stops growing toward balance and the fit misses by 7.55, 10.52 and 3.16 ps.
     - high
     - None in this stage. The architecture defines clock-to-Q in the tail as the last output crossing, and a criterion that reads the loop instead is a change of method. The three cells get no tau, T0 or MTBF, and the gate still judges their lines at the unseen offsets.
     - ``signoff/pending`` lists the latch of the sample as a kept failing case of ``test_tails_fit_within_their_bound`` and the other two cells as misses. ``doc/metastability.rst`` gives the waveforms' figures.
   * - M3
     - A balance bracket widened on its keeping side put the data edge after the end of the window, and the stimulus refused the point instead of the search failing by name.
     - medium
     - The window runs ``window_ns`` past the reference crossing or the end of the data edge, whichever is later.
     - ``tests/test_metastability.py::test_loop_always_new_gives_search_error_by_edge`` with the configured six widenings.
   * - M4
     - A committed summary holding a figure that is not a number raised a bare ``ValueError``.
     - low
     - Figures are read as numbers, and one that is not fails with the file's name.
     - ``tests/test_metastability.py::test_read_summary_fails_on_a_garbled_file``.
   * - M5
     - The planted fault could double either feedback device of the master latch. Doubling MN6 moved tau of the rising D by -7.4%, near the 5% bound of the check (``tau-check`` on a patched copy at commit c42c321).
     - medium
     - The patch doubles MP5, which moved it by +21.9%.
     - The ``[[fault]]`` entry of ``signoff/taucompare.toml``, caught in CI's sign-off.
   * - M6
     - A deck holds the points that one worker runs, so a cache made with 6 workers served none of the sample's decks to a run on 8 workers, and 646 of 665 decks ran again.
     - low
     - None. CI, the tests and ``make study`` each run with one worker count, so their decks meet in the cache.
     - Seen in this stage's run of ``python -m taucompare characterize --cellset sample`` after ``make sample WORKERS=6``. No test covers it, since it costs time and changes no figure.


8 Review of stage 4
===================

Stage 4 builds the MOTIS kernel, its ITA variant and the level 1 chain, and proves them on the square-law example. It adds to the architecture a linear conductance as a second device kind and the exact node solve as a method of the kernel, both used by the proof, and the example's own configuration file. Its runs and a review of its code found the cases below. Each row names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - K1
     - With square-law devices and positive conductances the derivative D is never positive (Theorem 1 of the reference page), so the kernel's check of the denominator C - h D could not be reached by any circuit that the proof builds, and the check would stand untested until the table device of stage 5.
     - medium
     - A conductance may be negative, as in a linearised regenerating node. One of h g / C = -1 gives a denominator of exactly zero in the first step.
     - ``tests/test_motis_kernel.py::test_denominator_not_positive_fails_naming_node_and_time``, with ``test_denominator_just_positive_runs`` at h g / C = -0.999.
   * - K2
     - The wake rule compares one step's move with eps. An input ramp that moves by eps or less a step never wakes the nodes that read it, and in the test a node stays at 0 V while its input crosses 1 V. For the cells at 1.2 V, the kit's slowest slew of 2.5074 ns is a ramp of 4.18 ns, 0.29 mV a step at h = 1 ps, so any eps above 0.29 mV would lose those edges whole.
     - medium
     - None in this stage. The rule is the architecture's (section 5.4) and the reference page's, and its effect on the cells belongs to the study of stages 5 and 7, which must keep eps below the slowest input's move a step or report the lost edges.
     - ``tests/test_motis_kernel.py::test_input_slower_than_eps_a_step_never_wakes_its_reader`` fixes the behaviour. The slew arithmetic is from the kit header's thresholds and derate.
   * - K3
     - ngspice reads a node named ``gnd`` as its ground, so the level 1 deck's source on the example's ground node was a shorted source, and the run failed.
     - low
     - The writer maps the circuit's ground node to node 0 and gives it no source. A ground source that is not held at 0 V fails by name.
     - ``tests/test_level1_chain.py::test_netlist_gives_k_by_width_over_length`` and ``test_ground_held_away_from_zero_fails``.
   * - K4
     - The planted sign flip of the denominator is caught by the kernel's own denominator check at the first update, before any proof bound is reached.
     - low
     - None. The check is part of the specification's bad-input rules and is not weakened. Every proof test fails on the patched copy.
     - signoff's faults check, and the run of the proof tests on patched copies given in ``doc/motis.rst``, section 6.
   * - K5
     - The level 1 models must add no device charge. ngspice's level 1 computes Meyer gate charge only when TOX is given, and the junction charge from CJ, CJSW, CBD and CBS.
     - medium
     - The models give no TOX and set CGSO, CGDO, CGBO, CJ and CJSW to zero. In a probe deck of one inverter with neither TOX nor any capacitance parameter, ngspice's ``show`` printed zero for every capacitance and charge of both devices.
     - ``tests/test_level1_chain.py::test_level1_crossings_against_rk4`` puts each crossing within 0.001 ps of RK4, which any gate charge of the order of the 10 fF loads would move by picoseconds.
   * - K6
     - The Python crossing first counted a sample on the level as above it, so a waveform that fell onto the level showed no fall, and a touch from below showed a rise and a fall at once only by chance. ngspice's ``.measure`` on the same samples as PWL corners counts a touch as two crossings, a pass through a sample on the level as one, and a fall onto the level as one. It finds no crossing at all, even a later clear one, in a waveform that starts on its level.
     - medium
     - A sample on the level crosses to the side opposite the last sample off it, as in ngspice. A waveform that starts on the level keeps its later crossings in Python, where ngspice loses them.
     - ``tests/test_measure.py::test_sample_on_the_level_crosses_as_ngspice_does`` by hand, ``tests/test_level1_chain.py::test_crossings_of_samples_on_the_level_against_measure`` against ngspice on the same samples, and ``test_measure_misses_the_crossings_of_a_waveform_that_starts_on_the_level``.
   * - K7
     - A read of the change with planted edits found four that no test saw. A node woken by a later node was never updated in the next step. A wake rule of ``>=`` in place of ``>`` passed, since the node test used 0.999 and 1.001 times eps. The gate term of a node's own derivative could be dropped, since no test circuit had a device whose gate is on the node it drives. A ``motis`` that solved each node to convergence passed the proof, since its gap to backward Euler had only a lower bound of zero.
     - medium
     - Tests for each: a reader earlier in the order, a move of exactly eps in binary figures, the node slope of five devices with the gate or both channel terminals on the node against central differences, and one step of a nonlinear node against one Newton step by hand, with its gap to the exact solve inside the bound of Theorem 3.
     - ``tests/test_motis_kernel.py``: ``test_node_woken_by_a_later_node_moves_in_the_next_step``, ``test_node_wakes_its_reader_later_in_the_step_only_past_eps``, ``test_node_slope_with_the_gate_on_the_node_against_central_differences`` and ``test_one_step_is_one_newton_step_by_hand``. Each planted edit fails them.
   * - K8
     - A solved node that no device channel touches ran flat at its start voltage, a capacitance of ``True`` was read as 1 F, a device appended twice to the list was not refused, and ``ita`` with one sweep ran as ``motis`` and could never fail on its count.
     - low
     - Each fails by name before the first step. A method of one sweep and one Newton step takes no tolerance.
     - ``tests/test_motis_kernel.py``: ``test_node_that_no_channel_touches_fails_naming_it``, ``test_boolean_capacitance_fails``, ``test_device_listed_twice_fails_in_the_arrays`` and ``test_a_repeated_method_of_one_repeat_fails``.

9 Repairs from the review of stages 2 and 3
===========================================

A review of stages 2 and 3 at commit 998dc3f ran three probes on clean copies. A mutation probe tried 61 changes of the stage 2 and 3 code against the tests of bisection, constraint, metastability, look-up, configuration, measure, latch capture and thresholds, and 28 changes of behaviour passed them. A bad-input probe and a first hour with the README found the other cases. The rows below give each case with its fix and cover. A rerun of the same 28 mutations on a copy of the tree at commit f9cc7f3 killed all 28. Two of them, in the gate, are killed only by the fast tests of ``tests/test_constraint_gate.py``, which run beside its three tests that need the sample's cache.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - In the constraint search, the load taken without its unit conversion, the seeded bracket reversed or twice as wide, the pushout limit changed, a missing ``last_ps`` met by a raw ``KeyError``, and the 1 fs rule made non-strict, all passed the tests.
     - high
     - Tests without ngspice on the made-up header in ps and fF, and a fake simulator for ``search``. The judgement names each missing crossing.
     - ``tests/test_constraint.py``: ``test_settling_counts_the_load_in_picofarads``, ``test_search_brackets_round_seeds_and_stops_at_the_pushout_limit``, ``test_each_missing_crossing_is_named``, ``test_crossings_exactly_one_femtosecond_apart_are_one`` and ``test_crossings_just_past_one_femtosecond_apart_are_two``.
   * - R2
     - In the metastability decks, the output direction flipped, ``1 - input_fall`` read as ``input_fall``, the reference time moved by 10 ps, the 0.01 pF load dropped, the two slews swapped, the reference edge taken from the data edge, and times printed with too few digits to part 1e-19 from 2e-19 s, all passed. So did ``<=`` for ``<`` on ``min_points``, equal delays taken as growth, a residual on the bound refused, and a direct window that reported its failing end or began from a wrong bracket.
     - high
     - Tests without ngspice on the made-up header, with a value exactly on each limit and one just past it, and a fake simulator for ``direct_window`` checked against a hand calculation.
     - ``tests/test_metastability.py``: ``test_measures_take_the_thresholds_of_their_edges``, ``test_reference_crossing_lies_on_the_input_threshold``, ``test_slews_and_load_are_the_metastability_settings``, ``test_offsets_a_tenth_of_an_attosecond_apart_print_apart``, ``test_crossings_at_exactly_min_points_fit``, ``test_equal_delays_do_not_grow``, ``test_residual_bound``, ``test_direct_window_by_hand`` and ``test_direct_search_simulates_the_end_points_first``. The thresholds of the edges are those of section 14, ``test_measures_take_the_far_slew_thresholds``.
   * - R3
     - In the metastability report, T0 compared in place of the window at the settling time, the growth run at the wrong offset, ``.any()`` for ``.all()`` in the summary's cell filter, the first side's tau printed as the cell's, and ``t0_s`` dropped from the summary reader's check, all passed.
     - high
     - Tests with made-up results and a fake simulator. The second sources are checked by hand, tightly enough to catch a factor of 2 or a swapped edge. They are built once, by ``second_source_checks``, which ``tau-summary`` and the gate tests both call. The growth run takes the fit offset nearest the balance point by value, and the reader checks every figure, its sign, its edge and side names, and one row a side.
     - ``tests/test_metastability_report.py``: ``test_direct_window_of_each_side_by_hand``, ``test_growth_of_every_side_by_hand`` and ``test_render_gives_the_cell_tau``. ``tests/test_metastability.py``: ``test_summary_keeps_a_cell_only_when_every_side_passed_its_gate`` and ``test_read_summary_fails_on_a_t0_of_a_given_cell_that_is_not_a_number``.
   * - R4
     - In the setup and hold gate, the look-up axes swapped and the grid seeds left in library units passed, and the finite-point check of the look-up could be removed. ``constraint_gate.measure`` ran only in the tests that need the sample's cache.
     - high
     - A fast test of ``measure`` with a fake simulator on the made-up header and a table whose values all differ. The gate reads and checks the library before its first run.
     - ``tests/test_constraint_gate.py::test_gate_on_a_made_up_device`` and ``tests/test_lookup.py::test_look_up_off_the_finite_plane``.
   * - R5
     - An end level exactly on the rail band and a peak exactly on the output threshold were never tried, so ``<`` for ``<=`` and ``>`` for ``>=`` passed.
     - medium
     - Tests with both values exactly on their limits, on the falling output, where the levels are exact floats.
     - ``tests/test_measure.py``: ``test_end_exactly_on_band_captures``, ``test_end_exactly_on_band_keeps``, ``test_peak_exactly_on_threshold_crosses`` and ``test_peak_exactly_on_threshold_returns``.
   * - R6
     - A Liberty table holding ``nan`` or ``inf`` was read, since the parser takes them for numbers, and the look-up then returned NaN, so the gate printed a miss with no cause.
     - medium
     - The table reader refuses a value or index that is not finite and names cell, pin, related pin, timing type, figure and the grid point. The look-up refuses one as well, and the command line reports either error in one line.
     - ``tests/test_lookup.py``: ``test_values_not_finite``, ``test_index_not_finite`` and the two- and one-axis cases, ``tests/test_constraint_gate.py::test_table_holding_no_number_fails_before_any_run``, and ``tests/test_flow.py::test_known_errors_end_in_one_line``.
   * - R7
     - A metastability deck whose output lacked one point's result line named the edge but not the side and offset. A simulator that returned no result for a point raised a bare ``KeyError``.
     - medium
     - The runner's error carries the cell, kind and index of the failed point, and the metastability step names its cell, data edge, side and offset.
     - ``tests/test_runner.py::test_parse_names_the_failed_point``, and ``tests/test_metastability.py``: ``test_missing_tail_line_names_edge_side_and_offset``, ``test_missing_balance_line_names_edge_and_offset`` and ``test_result_missing_from_the_simulator_names_the_point``.
   * - R8
     - The balance search's error said "failing end" where it meant the end at which Q keeps its value, and the direct window's said "passing" and "failing" for the ends far from and near the balance point.
     - low
     - A search carries the words for its ends and verdicts. The balance search speaks of the capturing and keeping ends, and the direct window of the far and near ends.
     - ``tests/test_bisection.py``: ``test_terms_name_the_ends_of_a_search_without_bracket``, ``test_terms_name_the_ends_of_a_search_that_is_not_monotonic`` and ``test_terms_name_the_ends_at_the_round_limit``, and ``tests/test_metastability.py::test_no_bracket_names_the_capturing_or_keeping_end``.
   * - R9
     - ``tau-summary`` wrote the summary and the curves before its second sources ran, and exited 0 when the window or growth check missed its bound.
     - high
     - The second sources of every cell run first, each with a verdict against its bound, and a miss, a check that cannot be made or no check at all writes nothing and exits 1.
     - ``tests/test_flow.py``: ``test_tau_summary_writes_nothing_when_a_check_cannot_be_made``, ``test_tau_summary_writes_into_the_build_when_every_check_passes`` and ``test_tau_summary_without_checks_fails``, and ``tests/test_metastability_report.py``: ``test_agreement_bound`` and ``test_no_growth_is_a_check_that_could_not_be_made``. Section 10, case L7, changed what a measured miss writes.
   * - R10
     - ``index-error --cell sg13g2_bogus`` ended in a ``KeyError``. ``--workers abc`` printed Python's ``int()`` message and ``--workers -1`` named the option twice. ``--cellset bogus`` did not list the sets, and ``bench --cellset bogus`` left ``build/bench/netlists/`` behind.
     - low
     - An unknown cell fails in one line that lists the configured cells, before any netlist is written. The option's check states the rule once. ``--cellset`` takes only the configured sets and lists them.
     - ``tests/test_flow.py``: ``test_unknown_cell_lists_the_cells``, ``test_bad_workers_option_fails``, ``test_unknown_cellset_lists_the_sets`` and ``test_unknown_cellset_in_the_study_lists_the_sets``.
   * - R11
     - ``judge()`` accepted a clock-to-Q of zero or less, and a crossing printed as ``nan`` gave a verdict with a NaN delay.
     - medium
     - A captured point whose last crossing is not after its reference, or whose crossings are not finite, raises an error that names arc and offset.
     - ``tests/test_constraint.py``: ``test_capture_at_or_before_its_reference_fails``, ``test_capture_just_after_its_reference_passes``, ``test_capture_before_its_reference_names_arc_and_offset`` and ``test_unreadable_crossing_is_named``.
   * - R12
     - The whole-file write of the netlists (case S11) had no test.
     - low
     - None was needed in the code.
     - ``tests/test_flow.py::test_netlists_are_written_whole``.
   * - R13
     - ``flow.py`` read ``config/cells.toml`` whatever ``--config`` named.
     - medium
     - The study configuration names its cell descriptions in the key ``descriptions``, relative to its own folder.
     - ``tests/test_flow.py``: ``test_descriptions_come_from_the_configuration`` and ``test_missing_descriptions_fail_naming_the_file``.
   * - R14
     - ``WORKERS`` reached neither the tests nor the faults check of ``signoff``.
     - low
     - The Makefile exports it as ``TAUCOMPARE_WORKERS``, which the set-up of every command and the tests read when ``--workers`` is not given. A value that is not a count fails by the variable's name.
     - ``tests/test_flow.py``: ``test_workers_from_the_environment``, ``test_bad_workers_from_the_environment_fail``, ``test_environment_workers_reach_the_setup`` and ``test_makefile_passes_workers_to_every_target``.
   * - R15
     - ``tau-summary`` and ``index-error`` rewrote committed files by default.
     - medium
     - Both write under ``build/doc/`` by default. The ``refresh`` targets of the Makefile run every generator on a clean tree and copy the outputs over the committed files.
     - ``tests/test_flow.py::test_outputs_go_to_the_build_by_default``.
   * - R16
     - Options had no stated defaults or choices, long runs printed nothing until the end, and ``tau-check`` printed no headings and no verdict line.
     - low
     - Every option states its default and choices, each batch of decks prints a line of progress on standard error, and ``tau-check`` prints headings and ends with PASS or FAIL.
     - ``tests/test_flow.py``: ``test_every_option_states_its_default``, ``test_tau_check_on_the_bound_passes``, ``test_tau_check_past_the_bound_fails``, ``test_tau_check_of_a_cell_without_figures_fails`` and ``test_tau_check_with_nothing_to_compare_fails``, and ``tests/test_batch.py::test_each_batch_reports_its_progress``.
   * - R17
     - The committed Liberty headers named "with uncommitted changes" and commits before stage 3, and ``doc/index_error.md`` lacked the column of the related pin that the command writes.
     - low
     - Both were written again by their generators at a clean commit.
     - The first lines of ``lib/sample``, ``lib/all`` and ``doc/index_error.md``, and signoff's ``rebuilt`` check of the committed library.
   * - R18
     - ``scipy`` was pinned and never imported.
     - low
     - The pin is gone.
     - ``tests/test_flow.py::test_every_pinned_package_is_imported``.
   * - R19
     - Figures stood without the run that made them: the hang voltages of ``sg13g2_dlhq_1``, the MN6 probe and the summary's commit in ``doc/metastability.rst``, the 53 swaps and cases S1, S6 and S8 here, and the probe deck, the 58.1% run and the 50.9 s in ``doc/budget.rst``.
     - medium
     - The MN6 probe, the planted fault's move and the gate of case S8 were run again at commit c42c321 and are named. The summary's commit is named. Figures whose runs were not kept were removed, and the text says so.
     - The runs named in the documents.
   * - R20
     - ``doc/metastability.rst`` said that a fit from 1e-13 s missed its bound by 2.09 ps, where case M1 said 0.09 ps.
     - low
     - The residual was 2.09 ps, 0.09 ps past the bound of 2 ps. The text now gives the residual and the run, ``tau-check`` at commit c42c321 with the fit offsets extended to 1e-13 s.
     - The run named in ``doc/metastability.rst``, section 3.
   * - R21
     - The direct window was said to agree with the fit within 0.01%, which the two sides meet only by cancelling.
     - low
     - The sides are printed under the judged sum, and the documents give them, +1.14% and -1.50%, with the bisection's resolution of 0.34% a side.
     - ``tests/test_metastability_report.py``: ``test_direct_window_of_each_side_by_hand`` and ``test_render_of_the_checks_of_one_cell``, and the run named in ``doc/metastability.rst``, section 5.
   * - R22
     - ``pytest.approx`` adds an absolute tolerance of 1e-12 unless told otherwise, which is a picosecond on a figure in seconds, so many comparisons of times and capacitances were far looser than their relative tolerance.
     - medium
     - Every comparison of a figure in seconds or farads gives ``abs=0``.
     - The tests of every module, which still pass.
   * - R23
     - The growth check of tau against the master latch runs only for ``sg13g2_dfrbp_1``, whose master nodes are known.
     - low
     - None in this repair. Table 7 of the architecture asks for one point, and the report prints "growth not checked" for each other cell rather than a pass.
     - ``tests/test_metastability_report.py::test_checks_of_every_cell``.



10 Review of the change to the metastable tail
==============================================

Section 6.4 of the architecture was changed at the review of stage 3 to time the tail on the loop pair, and that change was reviewed in turn. Its findings E1 to E5 are listed below with the fix built for each. Figures name the run that made them, ``python -m taucompare tau-summary --cellset all`` at commit b07045d, which also wrote ``doc/metastability.csv``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - E1
     - The output lag could be wrong by any amount and no check would see it. A lag measured from the clock instead of the loop multiplies T0 by about 500, while a direct window that used the same lag, and a hand calculation that starts from T0, both pass.
     - high
     - The direct window classes each offset by Q itself, as a failure unless Q lies within the far slew threshold of its final rail at the settling time and stays there. The lag has a second source of its own, a direct run at the middle check offset of each data edge whose Q crossing must lie between t_r plus the least and t_r plus the largest lag over the fit offsets, widened by the fit's residual bound of 2 ps.
     - ``tests/test_metastability_report.py``: ``test_lag_from_the_clock_fails_the_lag_and_window_checks`` and ``test_lags_of_the_two_edges_swapped_fail_the_lag_checks``. ``tests/test_metastability_gate.py``: ``test_lag_against_a_direct_run`` and ``test_failure_window_against_the_direct_search`` on the sample. Section 14 replaced the band of the lag check (T3) and the classing by Q alone (T1).
   * - E2
     - The last crossing of the pair picks the entry crossing of an unresolved point, so a frozen loop gives t_r at or below zero and a frozen Q is classed as captured.
     - high
     - t_r runs to the pair's last crossing of half the supply on the side where the pair ends, searched only before the next clock edge after the reference crossing, where the loop opens again. A point whose pair ends within half the supply is unresolved whatever Q shows, and it stops the balance search and the tail with its cell, data edge, side and offset.
     - ``tests/test_metastability.py``: ``test_read_resolves_the_pair_past_half_the_supply``, ``test_unresolved_point_stops_the_balance_search``, ``test_unresolved_tail_point_fails_by_name`` and ``test_loop_until_the_next_clock_edge_or_the_window_end``. The skip tests of stage 5 are ``tests/test_skip_band.py`` and the tests of section 13.
   * - E3
     - The reported tau and T0 did not reproduce the reported MTBF, and the data rate could be read as cycles, which doubled T0 against the usual formula.
     - medium
     - ``mtbf.data_hz`` counts data transitions a second. The cell's window is the mean of the windows of its two data edges, each edge reports T0_e = W_e(0), and the cell reports tau, the largest of its sides, with T0 = W(t) exp(t / tau) at the scenario's settling time t, so that the pair gives the reported MTBF there.
     - ``tests/test_metastability.py``: ``test_windows_t0_and_mtbf_by_hand`` and ``test_cell_tau_and_t0_reproduce_the_mtbf``. ``tests/test_metastability_gate.py::test_mtbf_by_hand_from_the_direct_windows`` on the sample.
   * - E4
     - The study report's explanation predicted the wrong failure of one Gauss-Seidel sweep a step on the loop.
     - medium
     - None in this stage. The explanation belongs to the study report of stage 7.
     - ``todo:7:study-report`` on ``signoff/pending``.
   * - E5
     - Q's crossings in the tail used half the supply instead of the header's output threshold, and the budget left out the direct window of the T0 check.
     - low
     - Q's last crossing is measured at the header's output threshold of the edge's sense, and only the loop pair keeps half the supply as an internal level. ``doc/budget.rst`` gives the points of the direct windows from the run above.
     - Replaced by section 14. The decks no longer measure the output threshold, and every output is judged by its far slew bands, ``tests/test_metastability.py::test_measures_take_the_far_slew_thresholds`` and ``test_read_takes_the_far_slew_thresholds_of_the_header``.

The runs of this change found the further cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - On the keeping side of both data edges of the three flip-flops, and after a falling D of both latches, Q stays within the far slew threshold of its old rail at every fit offset while the loop hangs. Q therefore shows no failure there, while section 6.4 counts that side as a failure with the capturing side's lag, so the model's window of such an edge is about twice the window that Q shows.
     - medium
     - None. Counting both sides is the specification's choice, and it errs on the safe side by a factor of at most 2 in MTBF. The window check judges the sides where Q itself fails and prints each quiet side as counted by design. A side without a direct window that is not quiet, or a quiet side with a lag of its own, still misses.
     - Replaced by section 14, findings T1 and T5. Section 6.4 of the architecture now makes such a side quiet, with no window. ``test_every_side_has_a_direct_window`` and ``miss:tau-window:quiet-keeping-sides`` were retired there.
   * - L2
     - The model's window counts an offset as a failure when t_r plus the largest lag, timed to Q's crossing of the output threshold, comes after the settling time. The direct window waits for Q's far slew threshold instead. The two differ by the time Q takes from one level to the other, less the excess of the largest lag over the lag near the settling time, and the lag spreads over 1.8 to 134.5 ps of the fit offsets on the capturing sides. The fitted window lies from 1.87% to 49.42% below the direct one on nine of the ten edges, and six of the ten edges miss the bound of 30%.
     - high
     - None. Both definitions are the specification's own, the output threshold from E5 and the far slew threshold from E1, and a window 30% below the direct one is 0.36 tau of settling, 20 to 23 ps. A choice between them belongs to section 6.4. The cells whose windows miss keep tau, a, the residual and the lags in ``doc/metastability.csv``, and their T0 and MTBF are left out.
     - Replaced by section 14, where the model and the direct check share the far slew bands. ``tests/test_metastability_gate.py::test_failure_window_against_the_direct_search`` and ``test_mtbf_by_hand_from_the_direct_windows`` pass on the sample, and ``tests/test_pending_list.py::test_cells_without_t0_are_listed_by_name`` keeps the rows ``miss:tau-t0:CELL`` in step with the summary.
   * - L3
     - A side of the direct search was taken as quiet from the verdict at its nearest offset alone, so a side where Q settles late far from balance and in time near it would be skipped as counted by design.
     - high
     - A side is quiet only where Q settled in time at every offset that its search saw.
     - Replaced by section 14, finding T5. A side is quiet by its outputs at every fit offset and its balance end point, and the direct search simulates that end point first.
   * - L4
     - A bound on the lag check as a share of clock-to-Q, 5% or 10%, could not tell a right lag from the other data edge's. The largest lag stands 39.0 ps above the lag at the check offset on the rising D of ``sg13g2_dlhq_1``, 6.6% of its crossing, while the lags of the two edges of ``sg13g2_dfrbp_1`` differ by 36.7 ps on about 860 ps, 4.3%.
     - medium
     - The direct crossing must lie in the band between t_r plus the least and t_r plus the largest lag of the fit offsets, widened by the residual bound. The band follows from the definition of the lag and reads no measured figure. The other edge's lags fall outside the band on every edge of the five cells.
     - Replaced by section 14, finding T3. ``tests/test_metastability_report.py``: ``test_lag_band`` and ``test_lags_of_the_two_edges_swapped_fail_the_lag_checks``.
   * - L5
     - The growth of the loop was checked against tau only for ``sg13g2_dfrbp_1``, whose master nodes were known (R23).
     - low
     - Every cell names its loop pair, so every side of every cell is checked against the growth of its loop.
     - ``tests/test_metastability_gate.py::test_tau_against_the_growth_of_the_loop_pair`` on the sample, and the growth checks of the run above on all five cells.
   * - L6
     - The three tails that missed their fit at Q (M2) and the tau of the falling D of ``sg13g2_dfrbp_1``, 58.34 ps against 64.02 ps of loop growth.
     - high
     - Timed on the loop pair, every side of the five cells fits within 0.97 ps, and the falling D of ``sg13g2_dfrbp_1`` gives 64.37 ps on its capturing side.
     - ``tests/test_metastability_gate.py::test_tails_fit_within_their_bound`` and ``test_tau_at_unseen_offsets`` on the sample, and the run above.
   * - L7
     - ``tau-summary`` wrote nothing when any second source missed its bound. The windows of six edges miss (case L2), so no cell would have a committed tau, and the planted fault's tau check would have no summary to compare with.
     - high
     - A check that cannot be made, or no check at all, still writes nothing and exits 1. A cell whose growth check misses is left out of the summary. A cell whose window, MTBF or lag misses keeps tau, a, the residual and the lags, and its T0 and MTBF are left blank and stand on ``signoff/pending`` as ``miss:tau-t0:CELL``.
     - ``tests/test_flow.py``: ``test_tau_summary_writes_nothing_when_a_check_cannot_be_made`` and ``test_tau_summary_leaves_out_the_t0_of_a_cell_whose_window_missed``. ``tests/test_metastability_report.py::test_summary_after_a_missed_check``, and ``tests/test_pending_list.py::test_cells_without_t0_are_listed_by_name``.


11 Review of the cheaper setup and hold search
==============================================

The setup and hold searches were made cheaper without changing what they find, by seed brackets sized from measured prediction errors, decks shared by cost with three a worker run longest first, and windows that end once a flip-flop's point is decided. Figures name their runs, ``python -m taucompare bench --part search --cellset sample --workers 8`` at commit 57b0757 on a clean clone (the bench run) and ``python -m taucompare seed-widths`` at commit df1630a. The cases below were found in those runs and in the tests.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - P1
     - A seed bracket sized to hold the largest prediction error of its wave costs more points than the fixed bracket of 20 ps, since a bisection's cost grows with the logarithm of its bracket while a widening costs one point. Sized to the largest error, the later waves would take 11.35 points a search on the committed tables against 10.72 with the fixed bracket.
     - medium
     - ``seed-widths`` simulates the lockstep search on every pair of the committed tables for half widths of the resolution times a quarter power of two, and keeps for each wave the one with the fewest points a search. Its file states the median and largest error of each wave beside the chosen width.
     - ``tests/test_seed_widths.py``: ``test_points_of_a_bracket``, ``test_choose_takes_the_cheapest_bracket`` and ``test_committed_widths_come_from_the_committed_tables``.
   * - P2
     - A bracket of exactly 2^n resolutions ends a hair wider than the resolution in floating point and costs one more midpoint.
     - low
     - None in the search. The choice of widths runs the search itself, so it counts that point, and the tests give the widths a little under a power of two.
     - ``tests/test_seed_widths.py::test_points_of_a_bracket``.
   * - P3
     - A window that ends during a slow clock ramp was refused, since a stimulus whose edge runs past its window was taken for an error.
     - low
     - The stimulus of a decided window says so, and only that one may end before its edges.
     - ``tests/test_stimulus.py``: ``test_edge_past_window_fails`` and ``test_edge_past_a_decided_window_passes``.
   * - P4
     - The first cut of a flip-flop's window started from the start of the reference ramp, which the stimulus calls ``reference_at``, instead of its crossing, and ended the window 40 ps early at a slow clock.
     - high
     - The cut counts from the reference crossing, which lies at the origin of the stimulus before its shift.
     - ``tests/test_constraint.py::test_flip_flop_window_ends_once_decided`` computes the window end by hand from the crossings.
   * - P5
     - Three decks a worker add a start-up of the PSP models to each deck. The bench run gave 0.169 CPU s per ns of window against 0.151 net of start-up, where one deck a worker gave 0.161 and 0.156, so the start-up took about 470 CPU s of 4,415.
     - medium
     - None. The fuller rounds raised the efficiency from 67.0% to 88.5% on 8 workers, which shortened the wall time by 32%.
     - The bench run, and ``doc/budget.rst``, section 7.
   * - P6
     - The tables of the two ways in the bench run agree within the resolution at 719 of 720 entries. One hold entry of ``sg13g2_dfrbp_1`` (rising D, data slew 1.5 ns, clock slew 0.07 ns) moved by 0.100144 ps. A lockstep search to 0.0005 ps of that entry and of its neighbour at a clock slew of 0.16 ns, run in the bench run's clone with the decided window on and off, gave the same boundaries, -231.7756 and -243.3457 ps, both times. The move therefore does not come from the window. The before run passed that entry at -231.765 ps and the after run failed at -231.765 ps or above, so the same offset gave two verdicts in the two runs, whose points and relaxed clock-to-Q, which sets the pushout limit, lay in other decks. The runs did not isolate which difference of the decks moved it. ``make study`` at commit df1630a, against the committed ``lib/all``, gave 1,798 of 1,800 entries within the resolution, and moved the setup of ``sg13g2_dllrq_1`` after a rising D at data slew 2 ns and clock slew 0.0186 ns by -0.110 ps and that of ``sg13g2_dfrbpq_2`` at 2.5074 and 0.07 ns by +0.108 ps. A latch's window is never cut, so the first of these moved with the decks alone.
     - medium
     - None. Two searches end within one resolution of each other only where every point repeats its verdict exactly, which a point in another deck did not here, by 0.144 fs of offset in the sample and by up to 10 fs in the five cells. The miss stands on ``signoff/pending`` with its figures.
     - The bench run, ``python -m taucompare compare-tables`` on the libraries before and after, and ``miss:constraint:same-tables``.
   * - P7
     - ngspice prints each crossing of a constraint point to six significant digits, 0.01 ps on a time of a few nanoseconds, as in ``first_ps=3058.26`` and ``reference_ps=2581.33``. The pushout compares a delay and a limit rounded so, and near its boundary a delay changes by a fraction of a picosecond for each picosecond of offset, so a rounding step of the limit or the delay can move the boundary by several hundredths of a picosecond. This may be what moved the entries of case P6.
     - medium
     - None in this change. The printed digits are the same in every way that the bench compares, and more digits would change every deck and every table.
     - A run of one setup point of ``sg13g2_dllrq_1`` at data slew 2 ns and clock slew 0.0186 ns after none, one and two other points in its deck, which printed the same crossings each time at this precision. No test covers it.

12 Review of stage 5, first part
================================

Stage 5 builds the device current tables, the terminal and node capacitances, the node order, and the ``motis`` and ``ita`` methods on the clock-to-Q and data-to-Q points of the sample cells, with the split of their error against ngspice. It adds to the architecture a third device kind of the kernel, a relaxation to the state at t = 0 with growing and bounded pseudo-time steps, measures that a method evaluates on its waveforms beside the deck text, and a rule that orders the depth-first search of the node order. Figures name their runs, ``python -m taucompare motis --cellset sample --points all`` with and without ``--part defaults`` at commit d70b4f6 and ``python -m taucompare bench --cellset sample --part methods`` at commit 94e5bf8. The cases below were found in those runs, in the tests and in probes of the kernel.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - N1
     - The grounded node capacitance of an input pin lies a third below the pin capacitance of the committed Liberty, against the bound of 20% of the architecture's Table 7: 1.1289 against 1.7163 fF on D of ``sg13g2_dfrbp_1`` (-34.2%), and -33.9%, -33.8% and -33.8% on CLK, on D of ``sg13g2_dlhq_1`` and on GATE. Each terminal's figure is the mean over the four rail states of the other terminals, two of which never form a gate's channel, and the Miller charge of a drain that swings against its gate is not counted (section 5.2). A probe deck, not kept, gave an inverter of the same two devices with its output free to switch 1.726 and 1.712 fF, so the Liberty's figure holds. The methods' delays lie 32 to 48 ps short of ngspice on the median, and this is the likeliest cause.
     - high
     - None in this stage. The method is the architecture's, and a change of its rail states or a count of the Miller charge is a change of section 5.2 that needs a review of its own. The four cases stay as listed misses.
     - ``tests/test_node_capacitance.py::test_pin_node_capacitance_against_the_liberty`` on its four pins, each a ``test:`` row of ``signoff/pending``.
   * - N2
     - A relaxation to the state at t = 0 by pseudo-time steps of 1 ns from 0 V left net3 of ``sg13g2_dfrbp_1``, between two off devices, moving by 6.9 uV a sweep after 2,000 sweeps. Steps doubled from 1 ns overshot clkneg to 4.4 V, and steps doubled from 1 ps overshot net4 to -0.19 V, outside the tables' range, since a Newton step on a subthreshold current overshoots at a long step.
     - medium
     - Pseudo-time steps start at 1 ps and double each sweep up to 100 us, each node moving by at most 50 mV a sweep, until no node moves by more than 1 uV in a step. The configuration states each value.
     - ``tests/test_motis_kernel.py``: the relaxation tests of a settling state, of a count one sweep short, of the bound on each move, of the doubling and of the uncounted updates.
   * - N3
     - With skipping, an output that settles into a large load falls asleep where its move in a step first drops to eps, about eps tau / h short of its rail, and nothing wakes it. At eps = 1e-4 V, Q of ``sg13g2_dfrbp_1`` into 0.3 pF stopped 54 mV below the supply, its next fall crossed 52 ps early, and the worst solver error of the delay index was -52.4 ps. At 1e-3 V an edge was lost outright.
     - high
     - The default threshold is 1e-6 V, the largest of the study's list whose worst solver error equals the error without skipping (3.51 ps), with 2.8 times fewer node updates. The study of stage 7 measures the error against eps.
     - ``tests/test_motis_skipping.py`` on one node charged through a conductance, whose frozen shortfall lies between eps / (r (1 + r)) and eps / r with r = h / tau, and the runs of ``--part defaults``.
   * - N4
     - The kernel's exit for a device of unknown kind inside the loop over a node's devices kept the compiler from simplifying the loop. A sweep of ``sg13g2_dfrbp_1`` took 7.3 us in a probe with that exit and 2.3 us without it.
     - medium
     - Every device kind is checked once before the relaxation and the first step, and the run fails there naming the node.
     - ``tests/test_motis_kernel.py::test_device_of_unknown_kind_fails_in_the_kernel``, now at step 0.
   * - N5
     - A depth-first search of the components in netlist order from the clock reaches the slave of ``sg13g2_dfrbp_1`` before its master, since clkneg gates MN10 of the slave first, so the loop broke at net6 and the slave read its master a step late, the failure of case A5.
     - high
     - From each component the search visits first the components nearest the switching inputs, ties in netlist order. The printed order puts the master at level 3 and the slave at level 4, with the loops broken at net4 and net2.
     - ``tests/test_node_order.py`` on the printed orders of both sample cells along their clock-to-Q and data-to-Q paths, and on a small master and slave netlist with the rule on and off.
   * - N6
     - The methods missed the aim of 100 times fewer CPU seconds a clock-to-Q point than ngspice. ``motis`` took 0.0314 CPU s a point against ngspice's 1.1794 s, 37.5 times fewer, and its kernel alone 0.0157 s. The first cut copied the 10 MB stack of tables and checked it for finite values at every point, and evaluated each crossing over the whole waveform.
     - medium
     - The circuits of a cell share one stack, checked once, and a crossing is searched from the last sample before its start. ``ita`` met its aim of 20 times at 26.4. The ``motis`` miss stands on the pending list with its figure.
     - The bench run, ``doc/motis.rst``, section 14, and ``miss:bench:motis-cost``.
   * - N7
     - The tables fill the half with the drain below the source by exchanging the two, which holds for a symmetric device. The kit gives a device with an even finger count unequal source and drain areas, and ``sg13g2_dfrbpq_2`` holds two devices of two fingers.
     - low
     - None in this stage, whose sample cells hold devices of one finger only. Stage 6 must check that half against ngspice before it runs those cells.
     - ``todo:6:motis-remaining-cells`` on ``signoff/pending``.
   * - N8
     - The planted fault ``denominator_sign_flipped`` no longer applied after the kernel's device check moved, so signoff's faults check could not plant it and ``.ci/run`` at commit 94e5bf8 ended with SIGNOFF FAIL. No test read the patches, so the stale patch showed only in sign-off, 20 minutes into CI.
     - high
     - The patch was written again against the kernel, and a test applies every patch of ``tests/faults/`` to the tree as a dry run and checks its first words.
     - ``tests/test_planted_faults.py``, which fails on the patch of commit 94e5bf8.

13 Review of stage 5, second part
=================================

The second part of stage 5 searches setup and hold and measures tau by ``motis`` and ``ita`` on the sample cells. It adds to the architecture an undecided verdict that stops a search, a rule for an unresolved point that depends on the simulator, a list of tail points that a MOTIS method did not resolve on their side, from which d*(eps) follows, a balance search by a second simulator at eps = 0, and measure objects for the setup and hold points, the tail points and the growth samples. Figures name their runs, ``python -m taucompare motis --cellset sample --points all`` and ``--part tau-sweep`` at commit 38fbb7b. The cases below were found in those runs, in the tests and in probes of the methods.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - With skipping, the loop near balance froze, but many frozen loops did not stay within half the supply. Woken by another node, they resolved to the other side of the balance point found at eps = 0. Under ``motis`` at 1e-6 V the keeping side of a falling D of ``sg13g2_dfrbp_1`` resolved to the new value at every offset out to 3.16e-16 s, which the tail of stage 3 reports as an error that stops the run.
     - high
     - A MOTIS method lists a tail point that ends within half the supply under skipping, or on the other side under any eps. d*(eps) is the largest listed offset of a side, only the fit offsets beyond it are fitted, and a side with fewer than three is reported as not measurable with its d*(eps). ngspice keeps the error.
     - ``tests/test_metastability.py``: the listed points, d*(eps) in either order, the fit beyond d*(eps) and one offset too few. ``tests/test_motis_loop.py::test_d_star_lies_where_a_point_did_not_resolve_on_its_side`` on the sample.
   * - L2
     - Beyond d*(eps) the tail of a method with skipping stops growing toward balance, with no point that fails to resolve. On the capturing side of a falling D of ``sg13g2_dfrbp_1`` at 1e-6 V no point was listed and the fit gave 20.82 ps with a residual of 23.07 ps. d*(eps) alone does not guard the fit.
     - high
     - None to the method, since this is the behaviour that the study measures. The residual bound and the check at unseen offsets judge every side of every method, and the misses stand on the pending list by cell.
     - The tau runs, ``doc/motis.rst``, sections 16 and 17, and ``miss:motis-tau:sg13g2_dfrbp_1`` and ``miss:motis-tau:sg13g2_dlhq_1``.
   * - L3
     - ``motis`` without skipping gave irregular tails. On the new side of a rising D of ``sg13g2_dfrbp_1`` at 1 ps the loop resolved at 609.81 ps at 1e-16 s, where its neighbours put about 640 ps, a residual of 19.23 ps, and at 0.25 ps a check point of ``sg13g2_dlhq_1`` resolved to the other side. The same sweep with each node's equation solved to 1e-12 V fits all eight sides within 0.92 ps. The single Newton step takes the slope of the table cell in which the node lies.
     - high
     - None in this stage. The single Newton step is the method under study, and the irregular tail is a finding of where it breaks. The missed sides stand on the pending list.
     - ``tests/test_motis_loop.py::test_solved_node_equations_give_a_regular_tail`` and the tau runs.
   * - L4
     - The issue that ordered this part held that ``ita`` cannot leave a point unresolved. With skipping it freezes as ``motis`` does, since the sleep rule is the same. At 1e-6 V ``ita`` listed the same d*(eps) of 3.16e-16 s on the keeping side of a falling D of ``sg13g2_dfrbp_1``.
     - medium
     - The rule for an unresolved point follows eps and not the method. A method with eps above zero stops or lists the point, and a method at eps = 0 fails the run with its cell, data edge, side, method, h and eps.
     - ``tests/test_metastability.py``: a hung balance point under skipping stops the search, and a hung tail point without skipping fails by method.
   * - L5
     - An unresolved setup or hold point is not always a fault of the method. In the sample's ngspice searches four latch hold points of ``sg13g2_dlhq_1`` left Q between its rails at the window end. The issue asked that such a point fail the run under a method without skipping, which would stop a correct hold search.
     - medium
     - In a setup or hold search an unresolved point fails under ngspice and under a method without skipping, and stops the search under a method with skipping. The balance search and the tail keep the error.
     - ``tests/test_constraint.py``: the verdict under each rule, a search that stops while its neighbour finishes, and the ngspice search as before.
   * - L6
     - The measures of a MOTIS run read a window's edges otherwise than ngspice. Python takes the value at ``from`` and ``to`` by straight lines and any crossing after ``td``, while ngspice reads only its own time points inside the window. A peak at a moving window end differed by 1.45e-4 to 1.49e-4 V, and a crossing 0.1 ps inside the window was missed by ngspice, which took the next one 80 to 99 ps later. Where Q crossed less than one ngspice step after the window opened, the deck's range spanned the level and its ``when`` found no crossing, so the deck failed.
     - low
     - None. The architecture's section 6.1 defines the measures by straight lines between time points, and the points of the study lie far from these edges, with Q crossing 100 ps or more after its reference. A failing deck is reported by ``check_log``, never read as a value.
     - ``tests/test_constraint_measure.py`` and ``tests/test_tail_measure.py``, with the ten cases as ``test:`` rows of ``signoff/pending``.
   * - L7
     - A latch hold arc searched without its setup arc failed. ``relaxed`` called the simulator with no point, which ``Motis.batch`` met with an index error, and each point asked for a relaxed delay that a latch hold point never uses.
     - medium
     - ``relaxed`` returns nothing for no request, a latch's window takes no pushout limit, and ``Motis.batch`` refuses a call with no job by name.
     - ``tests/test_motis_loop.py::test_hold_by_ita_passes_at_its_value_and_fails_short_of_it`` on the hold arc of each sample cell alone.
   * - L8
     - The growth run of the tau check carried deck text only, so a MOTIS method could not run it.
     - low
     - The growth samples are a measure object with deck text and an evaluation on waveforms.
     - ``tests/test_metastability.py``: growth samples by hand and a missing node. ``tests/test_motis_loop.py::test_unskipped_tau_against_the_growth_of_the_loop_pair`` within 20%.
   * - L9
     - The bench's timing wrapper of the simulator did not pass on the simulator's rule for an unresolved point, so ``characterize`` at commit bf0c3f3 crashed at the first latch hold point that ngspice left unresolved, and removed the sample's results.
     - high
     - The wrapper passes on the simulator's name and rules.
     - ``tests/test_bench.py::test_timed_passes_on_the_simulator_rules``.
   * - L10
     - The model error of the loop is large. ``ita`` at 0.125 ps without skipping gives tau 29.3% below ngspice on ``sg13g2_dfrbp_1`` and 31.6% below on ``sg13g2_dlhq_1``, and both methods give setup about 30 ps shorter and hold about 30 ps longer than ngspice. The grounded capacitances of case N1 and the coupling of the two loop nodes counted once to ground are the likeliest causes.
     - high
     - None in this stage, for the reason of case N1.
     - ``doc/motis.rst``, sections 15 to 17, and the two ``miss:motis-tau`` rows.
   * - L11
     - On the three-node square-law loop of the skip test the frozen band narrows as eps squared, 4.4e-13, 3.9e-14 and 4.4e-15 s at 1e-3, 3e-4 and 1e-4 V, where the sleep bound x < eps tau / h of the architecture's section 7.2 would predict a linear fall. There the frozen pair stays within 0.05 V to the window end.
     - medium
     - None in this stage. The study report of stage 7 must derive d*(eps) from the measured band, not from the linear bound alone.
     - ``tests/test_skip_band.py`` and ``todo:7:study-report``.
   * - L12
     - A step that does not divide the metastability window of 3 ns would end the tail's window between steps.
     - low
     - The tau run checks that h divides the window before any run, and fails naming the data edges, method, h and eps. A setup or hold window changes with the offset and is covered by whole steps past its end.
     - ``tests/test_loop_error.py::test_the_step_must_divide_the_window`` and ``tests/test_methods.py::test_a_bad_tau_setting_fails_before_any_run_by_edge``.

14 Review of stage 3, third part
================================

Section 6.4 of the architecture was changed at the review of stages 3b and 4 to one definition of failure over every output of a cell, lags measured at each fit offset and held toward balance, and quiet sides. The review of that change found T1 to T5 (the architecture's design review, section 5). They are listed below with the fix built for each. Figures name their run, ``python -m taucompare tau-summary --cellset all`` at commit e42eb73, which wrote ``doc/metastability.csv``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - T1
     - A side that leaves its band at only some offsets had no lag there, so a held lag counted failures where no output leaves its band. Q_N of ``sg13g2_dfrbp_1`` runts past its band on the keeping side of a falling D at 1e-17 and 1e-16 s only.
     - high
     - A point at which every output stays in the far band of its old rail never fails. The lag points are only the fit offsets at which an output left, and the window is capped at the nearest fit offset beyond the farthest of them. That side of ``sg13g2_dfrbp_1`` is capped at 1e-15 s, and its window lies 6.99% below the direct one.
     - ``tests/test_metastability.py::test_side_that_stops_leaving_its_band_is_capped`` on both cases. ``tests/test_metastability_report.py``: ``test_lag_points_only_where_an_output_left`` and ``test_window_is_capped_and_no_direct_point_beyond_the_cap_is_late``.
   * - T2
     - The held lag that sets T0 had no second source, since the direct window sat between fit offsets whose lags do not include the held one.
     - high
     - The window and the MTBF are checked at the settling time at which the cell's window W(t) is 1.5e-17 s, where 8 of the 15 windows that are not quiet lie below the nearest fit offset and the rest within a factor of 1.9 above it. The lag is checked by a direct run at the check offset nearest balance, 3.16e-17 s. Each side reports its lag at the balance end point beside the held lag, and ``doc/metastability.rst`` states that the extrapolation to the scenario is not checked.
     - ``tests/test_metastability_report.py``: ``test_check_settling_puts_the_window_at_its_target``, ``test_direct_window_of_each_side_by_hand`` and ``test_lag_check_by_hand``. ``tests/test_metastability_gate.py``: ``test_failure_window_against_the_direct_search`` and ``test_lag_against_a_direct_run`` on the sample, and the run above on all five cells.
   * - T3
     - The band of the lag check grew with the error that it should catch.
     - medium
     - The band is the fit's residual bound plus a tenth of the side's tau, 7.5 to 8.5 ps, against a lag error of tau ln 2 of 38 to 45 ps that halves the MTBF.
     - ``tests/test_metastability_report.py::test_lag_point_off_fails_the_lag_check``, with a lag point off by tau ln 2 and one just inside the band.
   * - T4
     - A method with skipping fits only above d*(eps), so its held lag would come from a farther offset than ngspice's.
     - medium
     - None in this stage. The methods do not report a lag yet, and holding every method's lag at the nearest fit offset that all of them resolved belongs to the study of stage 7.
     - ``todo:7:held-lag-of-the-methods`` on ``signoff/pending``.
   * - T5
     - The direct search on a quiet side could not end, since its bracket never fails.
     - medium
     - The direct search first simulates the side's balance end point. Where no output leaves its band there, the side's direct window is zero and no bisection runs. A side quiet in the model must be quiet at that end point.
     - ``tests/test_metastability.py::test_quiet_side_runs_no_bisection`` and ``tests/test_metastability_report.py::test_quiet_side_runs_no_bisection``. All five quiet sides of the run above were quiet at their direct end point.

The runs and tests of this change found the further cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - A side that leaves its band only at the balance end point counts with its lag there out to the nearest fit offset, 1e-17 s. On the keeping side of a falling D of ``sg13g2_dfrbpq_2`` and ``sg13g2_sdfbbp_1`` the direct search finds failures only within 3.05e-19 and 1.70e-19 s of balance, so the model's windows at the check lie 2422.58% and 4870.68% above the direct ones.
     - medium
     - None. The rule is the specification's, and it errs on the safe side. A cap found by a search of its own would follow the direct window and belongs to section 6.4 of the architecture. The two cells keep tau and their lags, and their T0 and MTBF are left out.
     - ``miss:tau-t0:sg13g2_dfrbpq_2`` and ``miss:tau-t0:sg13g2_sdfbbp_1``, and ``doc/metastability.rst``, section 6.1.
   * - L2
     - The lag drifts beyond the nearest fit offset. On the capturing side of a falling D of ``sg13g2_sdfbbp_1`` it falls from 102.72 ps at 1e-17 s to -65.64 ps at the balance end point, and the held lag puts that side's window 70.78% above the direct one. Where the lag rises toward balance, by up to 31.4 ps on the keeping side of a falling D of ``sg13g2_dfrbp_1``, the held lag errs the other way.
     - medium
     - None. The held lag is the specification's. The window check at 1.5e-17 s sees the drift where it matters at the check, and the lag at the end point of every side stands in the summary beside the held one.
     - ``miss:tau-t0:sg13g2_sdfbbp_1``, the column ``end_lag_ps`` of ``doc/metastability.csv``, and ``doc/metastability.rst``, section 6.2.
   * - L3
     - The lag check at 3.16e-17 s had no model figure on a side whose cap lies at or below that offset, as on the sides of case L1, where the model has no failure there.
     - medium
     - There the direct run must show no output leaving its band, and passes only then.
     - ``tests/test_metastability_report.py``: ``test_side_leaving_only_at_the_end_passes_every_check`` and ``test_side_leaving_beyond_its_cap_in_the_direct_run_misses_its_lag_check``.
   * - L4
     - A side quiet in the model whose direct end point leaves its band and settles before the check's settling time had a direct window of zero, and passed as quiet.
     - medium
     - A side quiet in the model passes only where its direct end point is quiet, and otherwise misses with the settling time that the end point showed.
     - ``tests/test_metastability_report.py::test_quiet_side_misses_where_the_direct_end_point_leaves``.
   * - L5
     - The summary's lag columns follow the configured fit offsets, so a summary that had lost the column of the nearest fit offset, which holds the lag that sets T0, still read back.
     - low
     - ``read_summary`` takes the configuration's fit offsets where the caller has them, and ``tau-check`` passes them.
     - ``tests/test_metastability_report.py::test_read_summary_fails_on_a_missing_lag_column`` and ``tests/test_metastability.py::test_read_summary_takes_the_lag_columns_of_the_fit_offsets``.
   * - L6
     - A keeping side whose output stops leaving its band between the nearest fit offset and 3.16e-17 s is capped at 1e-16 s, so the model counts failures at the lag check's offset where the direct run shows none, and the cell loses its T0.
     - low
     - None. The cap at the next fit offset is the specification's and errs on the safe side, and the lag check reports the over-count as a miss rather than passing it. No side of the five cells behaves so in the run above.
     - ``tests/test_metastability_report.py::test_side_that_does_not_leave_in_the_direct_run_misses_its_lag_check``.
   * - L7
     - ``tau-summary`` runs the second sources of one cell before the next, in batches of three or four points, so they kept about half of 8 workers busy, 209 points and 280.2 CPU s of a run of 216.6 s.
     - low
     - None in this stage. The run costs under four minutes, and the sample's checks run in CI with two cells.
     - ``doc/budget.rst``, section 5.

One listed case was retired, since section 6.4 removed its premise. ``tests/test_metastability_gate.py::test_every_side_has_a_direct_window`` held that every side of a data edge has a failure window of its own. Section 6.4 now makes a side quiet where no output leaves its band at any fit offset or at its balance end point, with no window and no direct search, so the test and its two rows on ``signoff/pending`` were removed, together with ``miss:tau-window:quiet-keeping-sides``. ``tests/test_metastability_gate.py::test_every_side_has_a_lag_or_is_quiet`` and the quiet checks of T5 stand in their place.

15 Cell functions
=================

The row below covers a function string of the written library.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - F1
     - With RESET_B and SET_B both asserted, ``sg13g2_sdfbbp_1`` drives Q high, while its ff group stated Q low.
     - high
     - The cell description gives ``clear_preset_var1`` H and ``clear_preset_var2`` L.
     - ``tests/test_clear_preset.py``.
