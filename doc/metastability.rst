.. ---------------------------------------------------------------------------
.. metastability.rst  Tau, T0 and MTBF of the reference
.. ---------------------------------------------------------------------------

=====================================
taucompare metastability datasheet
=====================================

1 Scope
=======

This note gives the metastability constants tau and T0, and the MTBF at the study's scenario, of the five cells by ngspice with the kit's PSP models at ``tt_1p20V_25C``. It describes the method of ``taucompare/characterize/metastability.py``, which times the tail on the cell's regenerating loop and the outputs' settling against one definition of failure, and the own gate and second sources that judge it. The figures are of the kit's CDL netlists with no wiring parasitics, as the specification allows. No extracted netlist is characterised, and the laid-out cells of the kit differ from these figures beyond the specification's bounds. Every figure of sections 4 to 6 comes from ``python -m taucompare tau-summary --cellset all`` at commit e42eb73, run by ``make refresh-metastability``, which wrote the committed summary ``doc/metastability.csv`` and the curves in ``doc/figures/``. Section 8 names that run and the others.

2 Method
========

2.1 Loop pair
-------------

Each cell names its loop pair in ``config/cells.toml``, the two storage nets of the master latch of a flip-flop or of the storage loop of a latch. The first net is high while the cell stores a 1. Loading the cell descriptions checks against the kit's netlist that each net of the pair drives the gate of a device whose channel reaches the other net without passing a supply rail. The pairs are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Loop pair
     - Loop
   * - ``sg13g2_dfrbp_1``, ``sg13g2_dfrbpq_2``
     - net4, net6
     - master latch, net6 fed back from net4 through MN6 and MP5
   * - ``sg13g2_sdfbbp_1``
     - DbLatchM, DbbTG
     - master latch, DbbTG fed back from DbLatchM through a clocked inverter
   * - ``sg13g2_dlhq_1``, ``sg13g2_dllrq_1``
     - qint, qint_b
     - storage loop of the latch

2.2 Balance point
-----------------

For each data edge of each cell, the balance point is the offset of the data crossing ahead of the reference crossing that separates capture of the new value from keeping the old one. The reference edge is the capturing clock edge of a flip-flop and the closing edge of a latch's enable. Each point is classed by the loop pair's differential voltage, v(first) - v(second), where the loop opens again or the window ends. A point whose differential ends within half the supply of zero is unresolved whatever Q shows, and it stops the search with its cell, data edge and offset. The searches of all cells and both edges run in lockstep, one batch a round, from the bracket ``bracket_ps`` to ``resolution_s``, and the balance point is the middle of the last bracket.

2.3 Resolution time and fit
---------------------------

Each side of the balance point is simulated at the fit and check offsets. The new side lies toward earlier data, where the loop takes the data edge's value, and the old side toward later data. The resolution time t_r runs from the reference crossing to the last crossing of the pair's differential through plus or minus half the supply, on the side where it ends. After that crossing the differential stays outside half the supply to the end of its search, which ends at the start of the clock's next edge, where the loop opens again, or at the window end. Half the supply is an internal level and not a header threshold. Each side is fitted by least squares to

   t_r = a - tau ln(d / 1 s),

where d is the distance from the balance point. A side whose largest residual passes ``residual_ps``, whose pair crossed at fewer than ``min_points`` fit offsets, or whose t_r does not grow at every step toward balance gives no figure, and its error names the cell, data edge and side.

2.4 Definition of failure
-------------------------

A failure at a settling time t after the reference crossing is an output of the cell, Q and Q_N where the cell has it, that is not inside the far slew band of its final rail from t on. The band of the high rail lies above the upper slew threshold of a rising edge, and that of the low rail below the lower slew threshold of a falling edge, 0.96 V and 0.24 V of the kit's 1.2 V. The decks, the model and the direct check use this one definition.

Each point measures, for every output, its range from the reference crossing to the window end, its level at the window end and the last crossing of each far slew threshold. The old rail of an output is the one at which it stands before the data edge. An output left its band where its range passes the far slew threshold of its old rail. A point at which no output left its band never fails. At every other point the output settling time t_q is the latest, over the outputs that left, of the last entry into the band of the final rail. An output that ends between the two bands has not settled.

2.5 Output lag and the settling time of a side
----------------------------------------------

The output lag of a point is L = t_q - t_r. The lag points of a side are its fit offsets at which an output left its band. Between lag points the lag L_s(d) is linear in ln d, and outside them it holds at the end values, so toward balance every longer hang takes the lag of the nearest fit offset. The settling time of a side is

   t_s(d) = a_s - tau_s ln(d / 1 s) + L_s(d),

and its failure window at t is the offset d_s(t) at which t_s(d_s) = t. The window is capped at the nearest fit offset beyond the farthest lag point, since no output leaves its band there, and has no cap where every fit offset is a lag point. t_s must fall as d grows between every two lag points, or the side gives no window.

A side is quiet when no output leaves its band at any fit offset, nor at the end point of the balance search on that side, which is the longest hang simulated and lies within 3.5e-20 s of balance. A quiet side adds no window and is listed by name. A side that leaves its band only at that end point counts with its lag there, capped at the nearest fit offset, and is listed by name. A side that is neither quiet nor has a lag point, a lag point whose lag is not finite, and a deck that lacks the band lines of an output each fail with an error that names the cell, data edge, side and offset. A side's lag error leaves its line and tau, and only T0 and MTBF go.

2.6 Check at unseen offsets
---------------------------

The check offsets lie half a decade from the fit offsets and are never read by the fit. At each of them inside a side's fitted range, the line must predict t_r within 5% or 2 ps, whichever is larger, and a line through the check points alone must give tau within 5% of the fit. This is the own gate of the architecture's Table 6. ``tests/test_metastability_gate.py::test_tau_at_unseen_offsets`` runs it in CI on every side of the sample.

2.7 Failure window, T0 and MTBF
-------------------------------

A data edge's window W_e(t) is the sum of d_s(t) over its sides that are not quiet, and its T0_e = W_e(0). The configured data rate counts data transitions a second, rising and falling alike, so the cell's window W(t) is the mean of the windows of its two data edges, and

   MTBF(t) = 1 / (f_clock f_data W(t)).

The cell reports tau, the largest of its sides, and T0 = W(t_s) exp(t_s / tau) at the scenario's settling time t_s. With that tau, T0 gives the reported MTBF at t_s exactly, while at other settling times the sum of the sides is the model.

3 Configuration
===============

The keys of ``[metastability]`` and ``[mtbf]`` in ``config/sg13g2_tt.toml`` are listed below with their values.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Meaning
   * - ``data_slew``, ``clock_slew``
     - 0.08 ns, 0.07 ns
     - transitions of the data and reference edges
   * - ``load``
     - 0.01 pF
     - load on each output
   * - ``window_ns``
     - 3.0
     - window after the reference crossing, or after the data edge where that is later
   * - ``bracket_ps``
     - -300, 300
     - first bracket, keeping end and capturing end
   * - ``resolution_s``
     - 1e-19
     - stop of the balance search
   * - ``fit_offsets_s``
     - 1e-17, 1e-16, 1e-15, 1e-14
     - distances from balance read by the fit
   * - ``check_offsets_s``
     - 3.16e-17, 3.16e-16, 3.16e-15
     - distances used only by the check at unseen offsets and the lag's second source
   * - ``min_points``, ``residual_ps``
     - 3, 2.0
     - least fitted points and largest residual
   * - ``check_window_s``
     - 1.5e-17
     - the cell's window W(t) at the settling time of the direct checks
   * - ``clock_hz``, ``data_hz``, ``resolution_ns``
     - 2.0e8, 2.0e7, 2.0
     - the MTBF scenario

The scenario's data rate of 2e7 transitions a second is a data input that changes in one clock cycle of ten, the activity commonly assumed for an asynchronous input. The fit starts at 1e-14 s, since a fit from 1e-17 to 1e-13 s of the last crossing of Q gave the rising D of ``sg13g2_dfrbp_1`` a residual of 2.09 ps (``tau-check`` at commit c42c321 with the fit offsets extended, design review case M1). The resolution of 1e-19 s keeps the balance point's error under 0.5% of the smallest fit offset.

4 Results
=========

The figures of each cell at the scenario are given below. A cell whose window, MTBF or lag missed its second source (section 5) keeps its tau in the summary, and its T0 and MTBF are left out of ``doc/metastability.csv``. Their model values are still given here in brackets, so that the size of the miss can be read.

.. list-table::
   :header-rows: 1

   * - Cell
     - tau (ps)
     - T0 (s)
     - MTBF at 2 ns (s)
     - MTBF at 2 ns (years)
   * - ``sg13g2_dfrbp_1``
     - 64.59
     - 3.047e-10
     - 2.300e7
     - 0.729
   * - ``sg13g2_dfrbpq_2``
     - 62.41
     - (2.523e-10)
     - (8.212e7)
     - (2.60)
   * - ``sg13g2_sdfbbp_1``
     - 59.66
     - (4.967e-9)
     - (1.818e7)
     - (0.576)
   * - ``sg13g2_dlhq_1``
     - 55.23
     - 9.554e-11
     - 1.392e10
     - 441
   * - ``sg13g2_dllrq_1``
     - 59.60
     - 9.359e-11
     - 1.003e9
     - 31.8

The scenario's settling time of 2 ns lies far beyond the fit offsets, whose settling times run from 0.40 to 1.21 ns, and beyond the floor of the ngspice tail. The MTBF at the scenario therefore extrapolates along the loop's line with the held lag of the nearest fit offset, and no simulation checks that part. The held lag itself is checked by the second sources of section 5, 0.87 to 1.17 ns after the reference. ``doc/figures/`` draws the MTBF of each cell with T0 over settling time, with the span of the simulated lag points shaded, the scenario marked and the commit of the run written under the plot.

The sides are listed below with their lines, their lags at the four fit offsets, 1e-17, 1e-16, 1e-15 and 1e-14 s, and the lag at the balance end point. Every side of the five cells fits within 0.97 ps, and its check points lie within 0.72 ps of the line.

.. list-table::
   :header-rows: 1

   * - Cell
     - D
     - Side
     - tau (ps)
     - a (ps)
     - Residual (ps)
     - Lags at the fit offsets (ps)
     - Lag at the end point (ps)
     - T0_e (s)
   * - ``sg13g2_dfrbp_1``
     - rise
     - new
     - 64.56
     - -1512.92
     - 0.10
     - 95.02, 97.10, 99.91, 104.15
     - 91.43
     - 3.332e-10
   * - ``sg13g2_dfrbp_1``
     - rise
     - old
     - 64.59
     - -1508.37
     - 0.10
     - quiet
     - quiet
     - 3.332e-10
   * - ``sg13g2_dfrbp_1``
     - fall
     - new
     - 64.37
     - -1473.59
     - 0.06
     - 48.67, 55.31, 62.23, 69.70
     - 34.43
     - 3.374e-10
   * - ``sg13g2_dfrbp_1``
     - fall
     - old
     - 64.45
     - -1482.64
     - 0.00
     - 6.51, -22.45, none, none
     - 37.91
     - 3.374e-10
   * - ``sg13g2_dfrbpq_2``
     - rise
     - new
     - 62.26
     - -1455.91
     - 0.03
     - 77.93, 79.35, 81.17, 84.03
     - 75.79
     - (2.698e-10)
   * - ``sg13g2_dfrbpq_2``
     - rise
     - old
     - 62.41
     - -1457.83
     - 0.02
     - quiet
     - quiet
     - (2.698e-10)
   * - ``sg13g2_dfrbpq_2``
     - fall
     - new
     - 62.09
     - -1412.10
     - 0.07
     - 16.22, 28.79, 39.89, 50.39
     - -30.40
     - (2.990e-10)
   * - ``sg13g2_dfrbpq_2``
     - fall
     - old
     - 62.24
     - -1421.00
     - 0.12
     - none
     - 10.02
     - (2.990e-10)
   * - ``sg13g2_sdfbbp_1``
     - rise
     - new
     - 59.62
     - -1373.99
     - 0.02
     - 249.03, 249.28, 249.78, 250.83
     - 248.80
     - (6.589e-9)
   * - ``sg13g2_sdfbbp_1``
     - rise
     - old
     - 59.66
     - -1374.17
     - 0.05
     - quiet
     - quiet
     - (6.589e-9)
   * - ``sg13g2_sdfbbp_1``
     - fall
     - new
     - 59.57
     - -1339.00
     - 0.03
     - 102.72, 131.17, 152.59, 170.62
     - -65.64
     - (3.038e-9)
   * - ``sg13g2_sdfbbp_1``
     - fall
     - old
     - 59.55
     - -1341.68
     - 0.19
     - none
     - 172.08
     - (3.038e-9)
   * - ``sg13g2_dlhq_1``
     - rise
     - new
     - 55.13
     - -1304.64
     - 0.04
     - -8.67, 0.09, 8.72, 17.29
     - -32.88
     - 8.611e-11
   * - ``sg13g2_dlhq_1``
     - rise
     - old
     - 55.23
     - -1318.10
     - 0.05
     - -0.42, -9.20, -24.00, -62.22
     - 11.10
     - 8.611e-11
   * - ``sg13g2_dlhq_1``
     - fall
     - new
     - 55.05
     - -1286.88
     - 0.09
     - 29.57, 30.36, 31.52, 33.22
     - 28.16
     - 1.285e-10
   * - ``sg13g2_dlhq_1``
     - fall
     - old
     - 55.12
     - -1283.39
     - 0.02
     - quiet
     - quiet
     - 1.285e-10
   * - ``sg13g2_dllrq_1``
     - rise
     - new
     - 59.29
     - -1362.92
     - 0.06
     - -14.68, -4.17, 6.20, 16.54
     - -38.82
     - 1.689e-10
   * - ``sg13g2_dllrq_1``
     - rise
     - old
     - 59.46
     - -1382.17
     - 0.04
     - 2.68, -6.05, -20.66, -55.58
     - 16.46
     - 1.689e-10
   * - ``sg13g2_dllrq_1``
     - fall
     - new
     - 58.80
     - -1410.50
     - 0.97
     - 31.22, 31.99, 33.10, 34.59
     - 29.81
     - 6.893e-11
   * - ``sg13g2_dllrq_1``
     - fall
     - old
     - 59.60
     - -1430.09
     - 0.84
     - quiet
     - quiet
     - 6.893e-11

Five keeping sides are quiet: the rising D of the three flip-flops and the falling D of both latches. On the keeping side of a falling D of ``sg13g2_dfrbp_1`` Q_N runts out of its band at 1e-17 and 1e-16 s only, so its window is capped at 1e-15 s. The keeping sides of a falling D of ``sg13g2_dfrbpq_2`` and ``sg13g2_sdfbbp_1`` leave their band only at the balance end point, with lags of 10.02 and 172.08 ps. On the latches' rising D the lag turns negative, near balance on the new side and far from it on the old side, since Q settles in its band before the loop pair has crossed half the supply. Between the nearest fit offset and the balance end point the lag drifts by 0.2 to 31.4 ps on most sides, and by 46.6 ps on the falling D of ``sg13g2_dfrbpq_2`` and 168.4 ps on that of ``sg13g2_sdfbbp_1`` (section 6).

5 Second sources
================

Each figure that signoff does not simulate again is compared at one point with a second source, as the architecture's Table 7 asks. The comparisons are listed below. The window and the MTBF are compared at one settling time for each cell, the one at which the model's window of the cell W(t) is ``check_window_s``, 1.5e-17 s, found by bisection between the reference crossing and the window end. There 8 of the 15 windows that are not quiet lie below the nearest fit offset, where the lag is held, and the rest lie within a factor of 1.9 above it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second source
     - Bound
   * - failure window of each side
     - the window found directly by lockstep bisection on ln d to 0.01 with the definition of section 2.4. The search first simulates the side's balance end point. Where no output leaves its band there, the side's direct window is zero and no bisection runs. Otherwise the bracket runs from the end point to half a unit of ln d beyond the model's window, widened up to four times.
     - 30%, and a side quiet in the model must be quiet at its direct end point
   * - MTBF
     - 1 / (f_clock f_data W) by hand, W the mean over the data edges of the sum of the direct windows, at the same settling time
     - 30%
   * - lag of each side that is not quiet
     - a direct run at the check offset nearest balance, 3.16e-17 s, whose t_q must lie within the fit's residual bound of 2 ps plus a tenth of the side's tau of t_r + L_s(d) from the model. Where that offset lies at or beyond the side's cap, no output may leave its band there.
     - band
   * - tau of each side
     - the exponential growth of the loop pair's differential in one run 1e-17 s from balance on the new side, fitted as ln of its slope over the 2.5 time constants before it leaves small signal
     - 20%

The results are given below, each side's window as its share off the direct window.

.. list-table::
   :header-rows: 1

   * - Cell
     - Settling (ps)
     - Windows, rising D
     - Windows, falling D
     - MTBF by hand
     - Lag checks
     - Growth (ps)
   * - ``sg13g2_dfrbp_1``
     - 1088.77
     - new +0.28%, old quiet
     - new -0.22%, old -6.99%
     - +1.26%
     - 3 of 3 pass, worst 3.03 ps off, band ±8.45 ps
     - 63.13, 64.02
   * - ``sg13g2_dfrbpq_2``
     - 1041.47
     - new +0.04%, old quiet
     - new +1.09%, old +2422.58%, miss
     - -24.98%
     - 3 of 3 pass, worst 0.29 ps off, band ±8.21 ps
     - 61.28, 62.08
   * - ``sg13g2_sdfbbp_1``
     - 1171.48
     - new +0.03%, old quiet
     - new +70.78%, miss, old +4870.68%, miss
     - -31.47%, miss
     - 3 of 3 pass, worst 1.26 ps off, band ±7.96 ps
     - 58.79, 59.60
   * - ``sg13g2_dlhq_1``
     - 868.11
     - new +2.91%, old -2.28%
     - new -0.01%, old quiet
     - -0.11%
     - 3 of 3 pass, worst 0.51 ps off, band ±7.52 ps
     - 55.48, 53.47
   * - ``sg13g2_dllrq_1``
     - 938.75
     - new +0.27%, old +0.15%
     - new -1.45%, old quiet
     - +0.22%
     - 3 of 3 pass, worst 0.44 ps off, band ±7.95 ps
     - 59.84, 57.27

Every quiet side in the model was quiet at its direct end point, and on the keeping sides that leave only at the end point no output left its band in the direct run at 3.16e-17 s, beyond their cap. Every side's tau lies within 4.1% of the growth of its loop. Three cells pass every check and have T0 and MTBF in the summary. The windows of ``sg13g2_dfrbpq_2`` and ``sg13g2_sdfbbp_1`` miss for the reasons of section 6, and the two cells stand on ``signoff/pending`` as ``miss:tau-t0:CELL`` with their figures.

Each check is tight enough to catch a factor of 2 or a swapped edge. A factor of 2 in a side's window takes its share to +100% or -50%, against 30%. The model's settling times of the two edges at 3.16e-17 s differ by 11.8 ps on ``sg13g2_dfrbp_1``, 18.9 ps on ``sg13g2_dfrbpq_2``, 99.1 ps on ``sg13g2_sdfbbp_1``, 49.0 ps on ``sg13g2_dlhq_1`` and 25.0 ps on ``sg13g2_dllrq_1``, each more than the band's half width of 7.5 to 8.5 ps, so a swap of the edges' lags fails the lag check on every cell, while the windows of the two edges' new sides of ``sg13g2_dfrbp_1`` differ by only 24.5%. A lag error of tau ln 2, 38 to 45 ps, halves the MTBF and is about five times the band's half width. The MTBF takes the mean of the two edges' windows, so a swap of edges leaves it unchanged. The hand calculation of the formulas is ``tests/test_metastability.py::test_windows_t0_and_mtbf_by_hand``, and ``test_cell_tau_and_t0_reproduce_the_mtbf`` shows that the reported tau and T0 give the MTBF at the scenario.

6 Where the model and the direct search disagree
================================================

6.1 Sides that leave their band only at the balance end point
-------------------------------------------------------------

On the keeping side of a falling D of ``sg13g2_dfrbpq_2`` and ``sg13g2_sdfbbp_1`` no output leaves its band at any fit offset, and one does at the balance end point, 3.5e-20 s from balance. Section 6.4 of the architecture counts such a side with its lag there out to the nearest fit offset, 1e-17 s. The direct search finds failures only within 3.05e-19 and 1.70e-19 s of balance, so the model's windows of 7.70e-18 and 8.44e-18 s lie 25 and 50 times above them. The rule errs on the safe side, and on ``sg13g2_dfrbpq_2`` the MTBF by hand still agrees within 24.98%. A cap at the first offset beyond the end point at which no output leaves, found by a search of its own, would follow the direct window, and belongs to section 6.4.

6.2 Drift of the lag beyond the nearest fit offset
--------------------------------------------------

On the capturing side of a falling D of ``sg13g2_sdfbbp_1`` the lag falls from 170.62 ps at 1e-14 s to 102.72 ps at 1e-17 s and on to -65.64 ps at the balance end point, as the slave creeps toward the master's hang level. The model holds 102.72 ps below 1e-17 s, so at the check's settling time it puts the window at 2.80e-18 s where the direct search finds 1.64e-18 s, 70.78% above. On the falling D of ``sg13g2_dfrbpq_2`` the lag drifts by 46.6 ps as well, but its window at the check lies at 8.96e-18 s, close to the nearest fit offset, where the held lag still holds, and it passes at +1.09%. The held lag errs on the safe side where the lag falls toward balance. Where it rises toward balance it errs the other way. The lag rises by 11.5 and 13.8 ps on the keeping side of a rising D of both latches and by 31.4 ps on the keeping side of a falling D of ``sg13g2_dfrbp_1``, so that side's true window at hangs beyond the nearest fit offset can exceed the model's by a factor of up to exp(31.4 / 64.45) = 1.63. At the check's settling time that side's window lies 6.99% below the direct one, within the bound.

7 Planted fault
===============

``tests/faults/feedback_length_doubled.patch`` doubles the drawn length of MP5 of ``sg13g2_dfrbp_1``, the pull-up of the master latch's feedback, in the project's CDL reader. Every method reads the cell through that reader. Its ``[[fault]]`` entry runs ``python -m taucompare tau-check``, which searches ``sg13g2_dfrbp_1`` again in ngspice and fails when a side's tau moves by more than 5% from ``doc/metastability.csv``. On a copy of commit b07045d with the patch applied and the summary of section 4, ``tau-check --cell sg13g2_dfrbp_1 --workers 8`` gave the moves below and ended with FAIL.

.. list-table::
   :header-rows: 1

   * - Side
     - Committed tau (ps)
     - tau with the fault (ps)
     - Move
   * - rising D, new side
     - 64.56
     - 77.64
     - +20.26%
   * - rising D, old side
     - 64.59
     - 77.63
     - +20.19%
   * - falling D, new side
     - 64.37
     - 77.82
     - +20.90%
   * - falling D, old side
     - 64.45
     - 77.80
     - +20.71%

Timed at Q, the same fault moved the rising D by +21.9% and left the falling D without a fit (``tau-check`` at commit c42c321). On the loop pair every side fits under the fault, and all four move by about 20%.

8 Runs
======

The figures of sections 4 to 6 come from ``python -m taucompare tau-summary --cellset all`` at commit e42eb73, run by ``make refresh-metastability`` on 8 workers. It read every deck from the cache, which a run of the same command on the same deck texts had written just before the commit. That run, with every deck run afresh but nine growth runs read from the cache, took 216.6 s and 902.5 CPU s for 719 points. The balance searches took 350 of them, the tails 160, since each side now holds its balance end point as well, and the second sources 209. The second sources of one cell run before the next, in batches of three or four points, so they used about half of the 8 workers. The move of the planted fault was measured by ``tau-check`` on a copy of the tree at commit b07045d, section 7, whose tau figures the run above repeats to the last digit.
