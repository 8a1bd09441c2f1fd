.. ---------------------------------------------------------------------------
.. metastability.rst  Tau, T0 and MTBF of the reference
.. ---------------------------------------------------------------------------

=====================================
taucompare metastability datasheet
=====================================

1 Scope
=======

This note gives the metastability constants tau and T0, and the MTBF at the study's scenario, of the five cells by ngspice with the kit's PSP models at ``tt_1p20V_25C``. It describes the method of ``taucompare/characterize/metastability.py``, which times the tail on the cell's regenerating loop, and the own gate and second sources that judge it. Every figure of sections 4 to 6 comes from ``python -m taucompare tau-summary --cellset all`` at commit b07045d, run by ``make refresh-metastability``, which wrote the committed summary ``doc/metastability.csv`` and the curve in ``doc/figures/``. Section 8 names that run and the others.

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

2.4 Output lag
--------------

Each point also measures the last crossing of Q at the header's output threshold of its sense. The lag L of a side is the largest delay from the loop's crossing to Q's over its fit offsets, so clock-to-Q in the tail is t_r + L. Where Q does not cross on the keeping side, which shows at most a runt there, that side takes the lag of the capturing side, and both sides count as failures. A capturing side on which Q never crossed gives no lag, and its error names the cell, data edge and side.

2.5 Check at unseen offsets
---------------------------

The check offsets lie half a decade from the fit offsets and are never read by the fit. At each of them inside a side's fitted range, the line must predict t_r within 5% or 2 ps, whichever is larger, and a line through the check points alone must give tau within 5% of the fit. This is the own gate of the architecture's Table 6. ``tests/test_metastability_gate.py::test_tau_at_unseen_offsets`` runs it in CI on every side of the sample.

2.6 Failure window, T0 and MTBF
-------------------------------

Each side s gives the failure window exp((a_s + L_s - t) / tau_s) at a settling time t after the reference crossing, the band of offsets whose Q crosses after t. A data edge's window W_e(t) is the sum over its two sides, and its T0_e = W_e(0). The configured data rate counts data transitions a second, rising and falling alike, so the cell's window W(t) is the mean of the windows of its two data edges, and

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
     - distances used only by the check and the lag's second source
   * - ``min_points``, ``residual_ps``
     - 3, 2.0
     - least fitted points and largest residual
   * - ``clock_hz``, ``data_hz``, ``resolution_ns``
     - 2.0e8, 2.0e7, 2.0
     - the MTBF scenario

The scenario's data rate of 2e7 transitions a second is a data input that changes in one clock cycle of ten, the activity commonly assumed for an asynchronous input. The fit starts at 1e-14 s, since a fit from 1e-17 to 1e-13 s of the last crossing of Q gave the rising D of ``sg13g2_dfrbp_1`` a residual of 2.09 ps (``tau-check`` at commit c42c321 with the fit offsets extended, design review case M1). The resolution of 1e-19 s keeps the balance point's error under 0.5% of the smallest fit offset.

4 Results
=========

The figures of each cell at the scenario are given below. A cell whose failure window missed its second source (section 5) keeps its tau in the summary, and its T0 and MTBF are left out of ``doc/metastability.csv``. The T0 and MTBF of those cells are still given here in brackets, as the model computes them, so that the size of the miss can be read.

.. list-table::
   :header-rows: 1

   * - Cell
     - tau (ps)
     - T0 (s)
     - MTBF at 2 ns (s)
     - MTBF at 2 ns (years)
   * - ``sg13g2_dfrbp_1``
     - 64.59
     - (4.039e-10)
     - (1.735e7)
     - (0.55)
   * - ``sg13g2_dfrbpq_2``
     - 62.41
     - 3.879e-10
     - 5.342e7
     - 1.69
   * - ``sg13g2_sdfbbp_1``
     - 59.66
     - (6.018e-9)
     - (1.501e7)
     - (0.48)
   * - ``sg13g2_dlhq_1``
     - 55.23
     - (9.750e-11)
     - (1.364e10)
     - (432)
   * - ``sg13g2_dllrq_1``
     - 59.60
     - (7.239e-11)
     - (1.297e9)
     - (41.1)

The sides are listed below. Every side of the five cells fits within 0.97 ps, and its check points lie within 0.72 ps of the line. The lag marked with an asterisk is the capturing side's, since Q did not cross on the keeping side at any fit offset.

.. list-table::
   :header-rows: 1

   * - Cell
     - D
     - Side
     - Balance (ps)
     - tau (ps)
     - a (ps)
     - Residual (ps)
     - Lag (ps)
     - T0_e (s)
     - Check (ps)
     - Check tau (%)
   * - ``sg13g2_dfrbp_1``
     - rise
     - new
     - 100.26
     - 64.56
     - -1512.92
     - 0.10
     - 75.73
     - 4.474e-10
     - -0.12
     - -0.00
   * - ``sg13g2_dfrbp_1``
     - rise
     - old
     - 100.26
     - 64.59
     - -1508.37
     - 0.10
     - 75.73*
     - 4.474e-10
     - -0.07
     - +0.04
   * - ``sg13g2_dfrbp_1``
     - fall
     - new
     - 100.11
     - 64.37
     - -1473.59
     - 0.06
     - 39.00
     - 3.968e-10
     - -0.05
     - +0.03
   * - ``sg13g2_dfrbp_1``
     - fall
     - old
     - 100.11
     - 64.45
     - -1482.64
     - 0.00
     - 39.00*
     - 3.968e-10
     - -0.01
     - -0.00
   * - ``sg13g2_dfrbpq_2``
     - rise
     - new
     - 98.28
     - 62.26
     - -1455.91
     - 0.03
     - 65.74
     - 4.063e-10
     - -0.03
     - +0.02
   * - ``sg13g2_dfrbpq_2``
     - rise
     - old
     - 98.28
     - 62.41
     - -1457.83
     - 0.02
     - 65.74*
     - 4.063e-10
     - -0.03
     - -0.01
   * - ``sg13g2_dfrbpq_2``
     - fall
     - new
     - 96.74
     - 62.09
     - -1412.10
     - 0.07
     - 33.41
     - 4.350e-10
     - +0.06
     - +0.01
   * - ``sg13g2_dfrbpq_2``
     - fall
     - old
     - 96.74
     - 62.24
     - -1421.00
     - 0.12
     - 33.41*
     - 4.350e-10
     - +0.16
     - +0.00
   * - ``sg13g2_sdfbbp_1``
     - rise
     - new
     - 110.52
     - 59.62
     - -1373.99
     - 0.02
     - 222.46
     - 8.232e-9
     - +0.03
     - +0.01
   * - ``sg13g2_sdfbbp_1``
     - rise
     - old
     - 110.52
     - 59.66
     - -1374.17
     - 0.05
     - 222.46*
     - 8.232e-9
     - -0.03
     - -0.01
   * - ``sg13g2_sdfbbp_1``
     - fall
     - new
     - 121.05
     - 59.57
     - -1339.00
     - 0.04
     - 149.21
     - 4.131e-9
     - +0.03
     - -0.00
   * - ``sg13g2_sdfbbp_1``
     - fall
     - old
     - 121.05
     - 59.55
     - -1341.68
     - 0.19
     - 149.21*
     - 4.131e-9
     - +0.17
     - -0.04
   * - ``sg13g2_dlhq_1``
     - rise
     - new
     - 102.54
     - 55.13
     - -1304.64
     - 0.04
     - -35.12
     - 5.076e-11
     - -0.04
     - -0.01
   * - ``sg13g2_dlhq_1``
     - rise
     - old
     - 102.54
     - 55.23
     - -1318.10
     - 0.05
     - -35.12*
     - 5.076e-11
     - +0.04
     - -0.01
   * - ``sg13g2_dlhq_1``
     - fall
     - new
     - 38.33
     - 55.05
     - -1286.88
     - 0.09
     - 4.70
     - 1.609e-10
     - -0.10
     - -0.01
   * - ``sg13g2_dlhq_1``
     - fall
     - old
     - 38.33
     - 55.12
     - -1283.39
     - 0.02
     - 4.70*
     - 1.609e-10
     - +0.04
     - +0.02
   * - ``sg13g2_dllrq_1``
     - rise
     - new
     - 77.54
     - 59.29
     - -1362.92
     - 0.06
     - -43.24
     - 8.887e-11
     - +0.05
     - +0.02
   * - ``sg13g2_dllrq_1``
     - rise
     - old
     - 77.54
     - 59.46
     - -1382.17
     - 0.04
     - -43.24*
     - 8.887e-11
     - -0.04
     - -0.02
   * - ``sg13g2_dllrq_1``
     - fall
     - new
     - 97.39
     - 58.80
     - -1410.50
     - 0.97
     - 4.20
     - 8.176e-11
     - -0.71
     - +0.31
   * - ``sg13g2_dllrq_1``
     - fall
     - old
     - 97.39
     - 59.60
     - -1430.09
     - 0.84
     - 4.20*
     - 8.176e-11
     - +0.65
     - -0.26

The two sides of a data edge agree within 0.8 ps of tau on every edge. The three sides whose tail at Q missed its fit at stage 3 (the rising D of both latches and the falling D of ``sg13g2_sdfbbp_1``) now fit within 0.07 ps, and the falling D of ``sg13g2_dfrbp_1`` gives 64.37 ps where the last crossing of Q gave 58.34 ps. On the rising D of the latches the lag is negative, since Q creeps across its output threshold while the loop still hangs near the switching point of the output inverter. The scenario's settling time of 2 ns lies beyond the fitted span of clock-to-Q, which runs from about 0.64 to 1.09 ns for ``sg13g2_dfrbp_1``, so the MTBF figures extrapolate the fitted lines. ``doc/figures/mtbf_sg13g2_dfrbpq_2.png`` draws the MTBF of the one cell with T0 over settling time, with the fitted span shaded and the scenario marked.

5 Second sources
================

Each figure that signoff does not simulate again is compared at one point with a second source, as the architecture's Table 7 asks. The comparisons are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second source
     - Bound
   * - failure window of each data edge
     - the window found directly by lockstep bisection on ln d to 0.01 on each side, at one settling time in the middle of the clock-to-Q span that all sides of the cell share, with each offset classed by Q itself, as a failure unless Q lies within the far slew threshold of its final rail at the settling time and stays there
     - 30%
   * - MTBF
     - 1 / (f_clock f_data W) by hand, W the mean of the direct windows of the two data edges, at the same settling time
     - 30%
   * - lag of each data edge
     - a direct run at the middle check offset, 3.16e-16 s, on the new side, whose Q crossing must lie between t_r plus the least and t_r plus the largest lag of the fit offsets, widened by the residual bound of 2 ps on each end
     - band
   * - tau of each side
     - the exponential growth of the loop pair's differential in one run 1e-17 s from balance on the new side, fitted as ln of its slope over the 2.5 time constants before it leaves small signal
     - 20%

The windows are judged on the sides where Q itself fails. A side where Q settles in time even at the nearest fit offset, and whose lag is the capturing side's, is counted by the model by design and printed without a judgement (section 6.1). The results of the run are given below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Settling (ps)
     - Window, rising D
     - Window, falling D
     - MTBF by hand
     - Lag, rising D
     - Lag, falling D
     - Growth (ps)
   * - ``sg13g2_dfrbp_1``
     - 864.45
     - -30.08%, miss
     - -7.37%, pass
     - +26.04%, pass
     - 860.89 in 855.56 to 868.87 ps
     - 843.39 in 819.05 to 864.82 ps
     - 63.13, 64.02
   * - ``sg13g2_dfrbpq_2``
     - 834.97
     - -20.78%, pass
     - -1.87%, pass
     - +13.54%, pass
     - 827.96 in 823.56 to 834.07 ps
     - 818.54 in 791.13 to 839.41 ps
     - 61.28, 62.08
   * - ``sg13g2_sdfbbp_1``
     - 955.04
     - -36.53%, miss
     - +20.94%, pass
     - +32.22%, miss
     - 975.15 in 972.65 to 978.45 ps
     - 908.37 in 866.57 to 938.47 ps
     - 58.79, 59.60
   * - ``sg13g2_dlhq_1``
     - 653.56
     - -44.56%, miss
     - -38.42%, miss
     - +69.69%, miss
     - 588.72 in 519.59 to 629.71 ps
     - 678.51 in 674.30 to 684.42 ps
     - 55.48, 53.47
   * - ``sg13g2_dllrq_1``
     - 700.70
     - -49.42%, miss
     - -37.35%, miss
     - +86.56%, miss
     - 662.11 in 573.49 to 711.99 ps
     - 688.01 in 684.54 to 694.48 ps
     - 59.84, 57.27

Every lag lies in its band, and every side's tau lies within 4.1% of the growth of its loop, the largest being the falling D of ``sg13g2_dllrq_1``. Six of the ten edge windows and three of the five MTBF figures miss their bound, for the reasons of section 6.2. Each miss stands on ``signoff/pending``, the sample's as listed failing cases of ``tests/test_metastability_gate.py`` and the cells left without T0 as ``miss:tau-t0:CELL``.

A lag measured from the clock instead of the loop about doubles the crossing and leaves the band. The lags of the two data edges differ by 32.3 to 73.3 ps on the flip-flops and by 39.8 and 47.4 ps on the latches, and on every edge of the five cells the other edge's least and largest lags, taken from the tails of the same run, put the band clear of the direct crossing. A factor of 2 in the window of an edge that passes takes its share to at least +40% or below -35%, and a factor of 2 in tau is 100% off the growth of the loop. The growth of the two data edges of one cell differs by at most 4.5%, on ``sg13g2_dllrq_1``, so the growth check does not see a swap of edges in tau, which moves no tau by more than that. The MTBF takes the mean of the two edges' windows, so a swap of edges leaves it unchanged. The hand calculation of the formulas is ``tests/test_metastability.py::test_windows_t0_and_mtbf_by_hand``, and ``test_cell_tau_and_t0_reproduce_the_mtbf`` shows that the reported tau and T0 give the MTBF at the scenario.

6 Where the model and Q disagree
================================

6.1 Keeping sides without a failure
-----------------------------------

On the keeping side of both data edges of the three flip-flops, and after a falling D of both latches, Q stays within the far slew threshold of its old rail at every fit offset while the loop hangs. Q therefore shows no failure on those sides, while the model counts each of them with the capturing side's lag, as section 6.4 of the architecture asks, because a runt can upset the next stage. The model's window of such an edge is about twice what Q shows, which lowers its MTBF by a factor of up to 2, a settling time of 0.69 tau. After a rising D of both latches Q does leave the far slew threshold on the keeping side without crossing the output threshold, so that side has a direct window and is judged.

6.2 Output threshold against far slew threshold
-----------------------------------------------

The model counts an offset as a failure when t_r plus the largest lag, timed to Q's crossing of the output threshold, comes after the settling time. The direct window waits until Q lies within the far slew threshold of its rail. The two differ by the time that Q takes from its output threshold to its far slew threshold, less the excess of the largest lag over the lag near the settling time. The lag runs over 9 ps on the rising D of ``sg13g2_dfrbp_1`` and over 106 ps on the rising D of ``sg13g2_dlhq_1``, so the two effects cancel on some edges and not on others. A fitted window 30% below the direct one corresponds to 0.36 tau of settling, 20 to 23 ps for these cells. The fitted window lies below the direct one on nine of the ten edges, by 1.87% to 49.42%, and the model's MTBF lies above Q's by up to 86.56%. Both levels are the architecture's own (design review, findings E1 and E5, and case L2), and no level or bound was changed here.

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

The figures of sections 4 to 6 come from ``python -m taucompare tau-summary --cellset all`` at commit b07045d, run by ``make refresh-metastability`` on 8 workers. It read the decks of ``sg13g2_dfrbp_1`` and ``sg13g2_dlhq_1`` from the cache of a run of ``tests/test_metastability_gate.py`` at the same code, ran the rest, and took 136.3 s. Its balance searches took 350 points, its tails 140 and its second sources 180, 32 for each flip-flop and 42 for each latch. The move of the planted fault was measured by ``tau-check`` on a copy of the tree, section 7.
