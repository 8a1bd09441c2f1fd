.. ---------------------------------------------------------------------------
.. metastability.rst  Tau, T0 and MTBF of the reference
.. ---------------------------------------------------------------------------

=====================================
taucompare metastability datasheet
=====================================

1 Scope
=======

This note gives the metastability constants tau and T0, and the MTBF at the study's scenario, of the five cells by ngspice with the kit's PSP models at ``tt_1p20V_25C``. It describes the method of ``taucompare/characterize/metastability.py``, the own gate and checks that judge it, and the cases where the last output crossing does not give a log-linear tail. Every figure below comes from ``python -m taucompare tau-summary --cellset all``, whose run is named in section 8. That command writes its summary and curves under ``build/doc/`` only after its second sources pass, and ``make refresh-metastability`` copies them over the committed summary ``doc/metastability.csv`` and the curves in ``doc/figures/``.

2 Method
========

2.1 Balance point
-----------------

For each data edge of each cell, the balance point is the offset of the data crossing ahead of the reference crossing that separates capture of the new value from keeping the old one. The reference edge is the capturing clock edge of a flip-flop and the closing edge of a latch's enable. Each point is classed by Q at the window end against half the supply. The searches of all cells and both edges run in lockstep, one batch a round, from the bracket ``bracket_ps`` to ``resolution_s``, and the balance point is the middle of the last bracket. Times of the data and clock sources are printed with 16 significant digits, so an offset of 1e-19 s on a window of a few nanoseconds reaches the deck.

2.2 Tail and fit
----------------

Each side of the balance point is simulated at the fit and check offsets. The new side lies toward earlier data, where Q ends at the data edge's value, and the old side lies toward later data. Clock-to-Q in the tail is the time from the reference crossing to the last crossing of Q at half the supply. A side is fitted where Q crossed at its nearest fit offsets and the crossing grows at every step toward balance. It is fitted by least squares to

   t_cq = a - tau ln(d / 1 s),

where d is the distance from the balance point. A side whose largest residual passes ``residual_ps``, which crossed at fewer than ``min_points`` fit offsets, or whose crossings do not grow, gives no figure, and its error names the cell, data edge and side.

2.3 Check at unseen offsets
---------------------------

The check offsets lie half a decade from the fit offsets and are never read by the fit. At each of them inside a side's fitted range, the line must predict clock-to-Q within 5% or 2 ps, whichever is larger, and a line through the check points alone must give tau within 5% of the fit. This is the own gate of the architecture's Table 6. ``tests/test_metastability_gate.py::test_tau_at_unseen_offsets`` runs it in CI on the sample.

2.4 T0 and MTBF
---------------

Each fitted side e gives the failure window exp((a_e - t) / tau_e) at a settling time t. The cell's window W(t) is their sum, T0 = W(0), tau is the largest tau_e, and

   MTBF(t) = 1 / (f_clock f_data W(t)).

The data rate counts data cycles, each with one rising and one falling edge, which is why the windows of both edges add. A cell gets tau, T0 and MTBF only when every side that shows a tail passed its fit.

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
     - distances used only by the check
   * - ``min_points``, ``residual_ps``
     - 3, 2.0
     - least fitted points and largest residual
   * - ``clock_hz``, ``data_hz``, ``resolution_ns``
     - 2.0e8, 2.0e7, 2.0
     - the MTBF scenario

The fit starts at 1e-14 s. A fit from 1e-17 to 1e-13 s gave the rising D of ``sg13g2_dfrbp_1`` a residual of 2.09 ps, past the bound of 2 ps, since the local slope of its tail is 61.2 ps between 1e-14 and 1e-13 s against 63.7 ps between 1e-17 and 1e-16 s. That run was ``python -m taucompare tau-check --cell sg13g2_dfrbp_1`` at commit c42c321, with a copy of the configuration whose ``fit_offsets_s`` ends at 1e-13 s. The resolution of 1e-19 s keeps the balance point's error under 0.5% of the smallest fit offset.

4 Results
=========

The figures of each cell at the scenario are given below. A cell without figures has a side whose fit missed its bound, and section 6 gives the reason.

.. list-table::
   :header-rows: 1

   * - Cell
     - tau (ps)
     - T0 (s)
     - MTBF at 2 ns (s)
     - MTBF at 2 ns (years)
   * - ``sg13g2_dfrbp_1``
     - 63.22
     - 8.539e-10
     - 4.505e7
     - 1.43
   * - ``sg13g2_dfrbpq_2``
     - 61.33
     - 9.671e-10
     - 1.401e8
     - 4.44
   * - ``sg13g2_sdfbbp_1``
     - none
     - none
     - none
     - none
   * - ``sg13g2_dlhq_1``
     - none
     - none
     - none
     - none
   * - ``sg13g2_dllrq_1``
     - none
     - none
     - none
     - none

The sides are listed below. Only the new side of each edge showed a tail. On the old side Q never crossed half the supply after the reference edge at any fit offset, in every cell. The check columns give the worst check point as its error and its bound, and the error of the check points' own tau.

.. list-table::
   :header-rows: 1

   * - Cell
     - D
     - Balance (ps)
     - tau (ps)
     - a (ps)
     - Residual (ps)
     - Check (ps)
     - Bound (ps)
     - Check tau (%)
   * - ``sg13g2_dfrbp_1``
     - rise
     - 100.26
     - 63.22
     - -1394.60
     - 0.72
     - -0.79
     - 43.04
     - +0.08
   * - ``sg13g2_dfrbp_1``
     - fall
     - 100.11
     - 58.34
     - -1239.76
     - 0.91
     - +0.77
     - 42.17
     - +0.24
   * - ``sg13g2_dfrbpq_2``
     - rise
     - 98.28
     - 61.33
     - -1360.36
     - 0.46
     - -0.48
     - 41.40
     - +0.07
   * - ``sg13g2_dfrbpq_2``
     - fall
     - 96.74
     - 55.71
     - -1171.75
     - 1.85
     - +1.83
     - 40.93
     - +0.35
   * - ``sg13g2_sdfbbp_1``
     - rise
     - 110.52
     - 59.37
     - -1143.45
     - 0.23
     - -0.23
     - 48.76
     - +0.05
   * - ``sg13g2_sdfbbp_1``
     - fall
     - 121.05
     - 49.79
     - -872.10
     - 3.16
     - +3.25
     - 45.42
     - +0.56
   * - ``sg13g2_dlhq_1``
     - rise
     - 102.54
     - 39.88
     - -842.38
     - 7.55
     - +7.72
     - 29.44
     - +1.62
   * - ``sg13g2_dlhq_1``
     - fall
     - 38.33
     - 54.16
     - -1254.04
     - 0.44
     - -0.54
     - 33.93
     - +0.03
   * - ``sg13g2_dllrq_1``
     - rise
     - 77.54
     - 39.99
     - -775.90
     - 10.52
     - +10.69
     - 33.11
     - +2.32
   * - ``sg13g2_dllrq_1``
     - fall
     - 97.39
     - 57.95
     - -1378.94
     - 1.28
     - -1.21
     - 34.40
     - +0.34

Every side passes the gate at the unseen offsets, including the three whose fit missed the residual bound. The scenario's settling time of 2 ns lies beyond the fitted span of clock-to-Q, which runs from about 0.64 to 1.08 ns for ``sg13g2_dfrbp_1``, so the MTBF figures extrapolate the fitted lines. ``doc/figures/mtbf_sg13g2_dfrbp_1.png`` and ``doc/figures/mtbf_sg13g2_dfrbpq_2.png`` draw MTBF over settling time with the fitted span shaded and the scenario marked.

5 Checks of the figures
=======================

Each figure that signoff does not simulate again is compared at one point with a second source, as the architecture's Table 7 asks. The comparisons are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second source
     - Result
     - Bound
     - Test
   * - T0 of ``sg13g2_dfrbp_1``
     - the failure window at 843.65 ps found directly by lockstep bisection on ln d, on each fitted side, to 1%
     - fitted 7.307e-16 s against direct 7.307e-16 s. The sides differ from their direct windows by +1.14% (rise) and -1.50% (fall) in ``python -m taucompare tau-summary --cellset sample`` at commit f9cc7f3, and their sum agrees closely only because the two cancel. The bisection halves the fit span of ln 1000 in ln d until the bracket is narrower than 0.01, which leaves 0.0067 and places each side's direct window within 0.34%.
     - 30%
     - ``test_t0_against_the_direct_failure_window``
   * - tau of ``sg13g2_dfrbp_1``
     - the growth of v(net6) - v(net4) of the master latch in one run 1e-17 s from balance, fitted as ln of its slope over the 2.5 time constants before it leaves small signal
     - 63.13 ps for a rising D against 63.22 ps (+0.13%), 64.02 ps for a falling D against 58.34 ps (-8.86%)
     - 20%
     - ``test_tau_against_the_growth_of_the_master_latch``
   * - MTBF
     - a hand calculation with two sides of tau 60 and 50 ps and a of -1300 and -1000 ps at 2 ns, 2e8 Hz and 2e7 Hz
     - W 1.30834e-24 s, T0 2.45046e-9 s, MTBF 1.91082e8 s
     - 1e-5
     - ``tests/test_metastability.py::test_failure_window_t0_and_mtbf_by_hand``

The growth of the master latch gives 63 to 64 ps on both edges, while the tail of Q gives 58.34 ps on a falling D. On that edge the delay from the master's resolution to the crossing of Q therefore shrinks toward balance, by about 9% of the master's growth.

6 Where the last crossing breaks
================================

Three sides miss the residual bound, and their cells get no tau, T0 or MTBF. Each stands on ``signoff/pending`` with its figures. On each, the local slope of the tail falls toward balance instead of settling.

.. list-table::
   :header-rows: 1

   * - Cell
     - D
     - Clock-to-Q at 1e-17, 1e-16, 1e-15 and 1e-14 s (ps)
     - Residual (ps)
   * - ``sg13g2_dlhq_1``
     - rise
     - 711.98, 634.43, 540.15, 437.31
     - 7.55
   * - ``sg13g2_dllrq_1``
     - rise
     - 780.19, 707.95, 612.27, 505.14
     - 10.52
   * - ``sg13g2_sdfbbp_1``
     - fall
     - 1074.26, 965.57, 849.86, 730.64
     - 3.16

The waveforms of ``sg13g2_dlhq_1`` show the cause. While the loop hangs after GATE closes on a rising D, qint and qint_b rest near the switching point of the output inverter that drives Q. Q therefore creeps upward from 0 V with the loop still balanced, and crosses half the supply before qint_b has left its resting level. Closer to balance the crossing comes little later, so the tail at Q flattens. The waveforms were written by a probe run of the balance point and stimulus whose deck the project does not keep, so their voltages and times are not given here. Near balance the last crossing of Q then times the creep of the output stage rather than the resolution of the loop. The falling D of the same latch starts Q at 1.2 V, where the creep does not cross half the supply, and its tail is log-linear within 0.44 ps.

7 Planted fault
===============

``tests/faults/feedback_length_doubled.patch`` doubles the drawn length of MP5 of ``sg13g2_dfrbp_1``, the pull-up of the master latch's feedback, in the project's CDL reader. Every method reads the cell through that reader. Its ``[[fault]]`` entry runs ``python -m taucompare tau-check``, which searches ``sg13g2_dfrbp_1`` again in ngspice and fails when a side's tau moves by more than 5% from ``doc/metastability.csv``. On a copy at commit c42c321 with the patch applied, ``tau-check`` gave tau of the rising D 77.09 ps against 63.22 ps, +21.9%. The line of the falling D moved from 58.34 to 41.01 ps and missed its residual bound by 26.61 ps, and its old side crossed at one fit offset only. The same command on a copy whose patch doubles MN6, the feedback pull-down, in place of MP5 moved the rising D's tau by -7.4% and missed the falling D's fit by 21.39 ps. MP5 was chosen for the larger move.

8 Runs
======

The figures of sections 4 to 6 come from ``python -m taucompare tau-summary --cellset all`` at commit ba25ae9, which the first lines of ``doc/metastability.csv`` name, on 8 workers. It read the decks of the sample from the cache of ``make sample`` and ran those of the other three cells. The sample's metastability in ``python -m taucompare characterize --cellset sample`` took 196 points in 148 decks, 131.4 CPU s and 40.1 s of wall time, at 41.0% efficiency, since each round of the balance search holds one deck for each data edge. The moves of the planted fault and of the MN6 variant were measured by ``tau-check`` on copies of the tree at commit c42c321, section 7.
