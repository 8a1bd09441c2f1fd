.. ---------------------------------------------------------------------------
.. motis.rst  The MOTIS solver and its proof
.. ---------------------------------------------------------------------------

===========================
taucompare MOTIS datasheet
===========================

1 Scope
=======

This note describes the project's MOTIS timing solver in ``taucompare/motis/`` and gives the figures of its proof on the square-law example of the reference page (Timing simulation, sections The algorithm, Example and Correctness). The solver serves the ``motis`` and ``ita`` methods of the study. Those methods on the cells, with device tables and node capacitances from ngspice, are stage 5 of the build order and are not built yet. Section 8 names the runs that gave every figure.

2 Method
========

2.1 Circuit
-----------

A circuit holds solved nodes, each with one grounded capacitance and a voltage at t = 0, fixed nodes driven by piecewise-linear sources, and devices between nodes. The kernel knows two device kinds through one switch. The square-law device is the Shichman-Hodges transistor of the reference page, with a k, a threshold, no body effect and no channel-length modulation. The conductance is a linear element between two nodes, which may be negative, so that a linearised regenerating node can be built. The table device of stage 5 becomes a third kind of the same switch.

2.2 Step
--------

Each step of size h visits the solved nodes in the circuit's order. For node i, with the current I into it and its derivative D in its own voltage at the newest voltages of the other nodes, the update is

   v_i <- v_i + (h I - C_i (v_i - v_i,old)) / (C_i - h D),

where v_i,old is the node's voltage at the start of the step. On the first sweep of a step v_i equals v_i,old, and the update is line L7 of the reference algorithm. The lines of ``taucompare/motis/kernel.py`` that implement the lines of the algorithm carry their labels, L1 to L11. Every evaluation of lines L6 and L7 counts as one node update.

2.3 Methods
-----------

The table below lists the methods of ``taucompare/motis/solver.py``.

.. list-table::
   :header-rows: 1

   * - Method
     - Sweeps a step
     - Newton steps a node visit
     - Use
   * - ``motis``
     - one
     - one
     - the study's cheap method
   * - ``ita``
     - repeated until no node moves by more than ``ita.tolerance_v``, at most ``ita.max_sweeps``
     - one
     - the study's iterated method
   * - exact
     - one
     - repeated until the node moves by no more than the given tolerance, at most the given count
     - the proof of Theorem 2 of the reference page

A repeated solve needs a positive tolerance and a limit of two or more, and ``motis`` takes no tolerance. Every later sweep keeps the step's start voltage. Repeating line L7 as written would drive the node toward its DC value (design review, second review case 4).

2.4 Event skipping
------------------

With eps above zero, a node whose voltage has moved by no more than eps since the start of the step sleeps until a node or input that it reads moves by more than eps in one step. A node woken by a node earlier in the order is updated in the same step, and one woken by a later node in the next step. With eps = 0 every node is updated at every step. The rule compares one step's move with eps, so an input that moves by eps or less in every step never wakes its readers (design review, case K2).

2.5 Failures
------------

A run gives waveforms or fails with an error that names the circuit, the node, the time and the method. The table below lists the failures.

.. list-table::
   :header-rows: 1

   * - Failure
     - Found
   * - a capacitance that is not positive, or an initial voltage that is not finite
     - before the first step
   * - an order that leaves out, repeats or invents a node
     - before the first step
   * - a device of unknown kind or node, a device named twice, a k that is not positive, a zero conductance
     - before the first step, and in the kernel's switch
   * - a solved node that no device channel touches
     - before the first step
   * - a denominator C - h D that is not positive
     - at the update
   * - a voltage that is not finite
     - at the update
   * - an ITA step still moving after ``ita.max_sweeps`` sweeps
     - at the end of the step
   * - an exact node solve still moving after its count of Newton steps
     - at the node

3 Configuration
===============

The study configuration ``config/sg13g2_tt.toml`` holds the keys of the ``ita`` method, listed below.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Meaning
   * - ``ita.tolerance_v``
     - 1e-6 V
     - largest node move of the last sweep of a converged step
   * - ``ita.max_sweeps``
     - 50
     - sweeps after which a step fails, at least 2

The square-law example of the proof is ``config/square_law_example.toml``, with the reference page's figures: a supply of 1.8 V, a threshold of 0.5 V, k = 200 uA/V2 for both device types, 10 fF on each output, an input ramp from 0.10 to 0.15 ns, h = 1 ps and a window of 1 ns.

4 Proof on the square-law example
=================================

``tests/test_motis_proof.py`` runs the four-inverter chain of the example and compares it with two references that live in ``tests/square_law_reference.py``. The first is classical Runge-Kutta at a step of 0.05 ps. The second is backward Euler with the whole nonlinear system solved by Newton's method to 1e-13 V at each step. Both read the circuit's devices with a square-law model of their own, so a slip in the kernel's device model shows against them.

The 0.9 V crossings of the outputs at h = 1 ps are listed below.

.. list-table::
   :header-rows: 1

   * - Output
     - MOTIS (ps)
     - RK4 (ps)
     - Difference (ps)
   * - y1
     - 191.60
     - 192.05
     - -0.45
   * - y2
     - 291.97
     - 292.61
     - -0.64
   * - y3
     - 394.42
     - 395.21
     - -0.79
   * - y4
     - 496.95
     - 497.89
     - -0.94

The checks of the architecture's section 8.1 and their measured figures are listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Bound
     - Measured
   * - each 0.9 V crossing against RK4
     - 1.5 ps
     - 0.94 ps at most
   * - every node against RK4, at h = 1 ps
     - 20 mV
     - 13.36 mV
   * - exact node solves against the full backward Euler Newton solve
     - 1e-9 V
     - 7.8e-16 V
   * - ``ita`` against the full backward Euler Newton solve
     - 1e-9 V
     - 2.9e-13 V, with 2.00 sweeps a step
   * - error ratio as h halves over 8, 4, 2, 1 and 0.5 ps
     - 1.6 to 2.5
     - 2.147, 2.040, 2.048 and 2.025
   * - eps = 0.01 V
     - y1 frozen between the rails
     - y1 frozen at 0.465 V from mid-window on, against 1.3e-9 V with eps = 0

The largest node errors against RK4 were 119.83, 55.81, 27.36, 13.36 and 6.60 mV at h = 8, 4, 2, 1 and 0.5 ps. One Newton step a node, the ``motis`` method, lies 0.303 mV from the full backward Euler solve at h = 1 ps. That gap is the only difference between ``motis`` and backward Euler on this chain, since its order makes the system lower triangular (Theorem 2 of the reference page).

These figures agree with the reference page, which gives the crossings 0.1916, 0.2920, 0.3944 and 0.4969 ns against RK4's 0.1921, 0.2926, 0.3952 and 0.4979 ns, and a largest error of 13 mV.

5 Level 1 chain in ngspice
==========================

``taucompare/spice/level1.py`` writes any square-law circuit as an ngspice netlist on the level 1 MOS model, and the template ``level1.sp`` runs it once through the project's runner. KP is 100 uA/V2 and each device's W/L is k / KP, so W is 2 um and L is 1 um for the example. The models set GAMMA and LAMBDA to zero and every capacitance parameter to zero, and give no TOX, so that level 1 adds no device charge. The deck's transient runs at a largest step of 0.1 ps and prints each solved node's first crossing by ``.measure`` and the waveforms by ``wrdata``. ``tests/test_level1_chain.py`` gives the figures below.

.. list-table::
   :header-rows: 1

   * - Output
     - ngspice level 1 (ps)
     - RK4 (ps)
     - Python crossing of the written waveform (ps)
     - ``.measure`` of the same run (ps)
   * - y1
     - 192.06
     - 192.05
     - 192.0549
     - 192.0550
   * - y2
     - 292.61
     - 292.61
     - 292.6108
     - 292.6110
   * - y3
     - 395.21
     - 395.21
     - 395.2085
     - 395.2090
   * - y4
     - 497.89
     - 497.89
     - 497.8902
     - 497.8900

Each level 1 crossing lies within 0.001 ps of RK4, against a bound of 1.5 ps. The project's Python crossing, which also times the MOTIS waveforms, lies within 0.0005 ps of ``.measure`` on the same waveform, against a bound of 0.1 ps (the architecture's Table 7). ``.measure`` prints six digits, so its figures above are rounded to 0.001 ps. The Python crossing takes a sample that lies exactly on the level as ``.measure`` does, and a second test gives both the same samples as PWL corners (design review, case K6). The one difference is a waveform that starts on its level, whose later crossings ``.measure`` does not find.

6 Planted faults
================

Two faults of the architecture's section 8.4 test the solver. Each is a patch in ``tests/faults/`` whose first lines say that it is a deliberate test bug, with a ``[[fault]]`` entry in ``signoff/taucompare.toml`` whose command runs ``tests/test_motis_proof.py`` on a patched copy. The table below gives what each patch does and how the proof fails on it.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Proof tests on the patched copy
   * - ``denominator_sign_flipped``
     - negates C - h D in the kernel
     - all nine fail, since the kernel stops at the first update of y1 with a denominator of -1.026e-14 F
   * - ``node_order_reversed``
     - hands the kernel the circuit's order reversed
     - four fail: a crossing 2.06 ps from RK4, exact node solves 40.6 mV and ``ita`` 1.9e-9 V from the full Newton solve, and one sweep 40.3 mV from it

7 Kernel speed
==============

``python -m taucompare bench --part kernel`` times the kernel on a chain of eight inverters of the example at h = 1 ps over 1 ns, with eps = 0 and 1e-4 V, which are the conditions of the reference page's section Complexity. It runs each threshold once to compile and then 500 times, and divides the node updates by the CPU seconds of the process. The medians of five runs are listed below. ``doc/budget.rst``, section 6, gives their ranges and the cost of an update and of a step.

.. list-table::
   :header-rows: 1

   * - eps (V)
     - Node updates
     - Share of the updates at eps = 0
     - CPU s a run
     - Node updates a CPU second
   * - 0
     - 8000
     - 100.0%
     - 8.59e-4
     - 9.32e6
   * - 1e-4
     - 3319
     - 41.5%
     - 6.34e-4
     - 5.24e6

The update counts equal the reference page's 8000 and 3319. The largest change that skipping makes on any node is 3.86 mV, where the page gives 3.9 mV.

8 Runs
======

The figures of sections 4 and 5, and the largest change of section 7, come from ``python -m pytest -s tests/test_motis_proof.py tests/test_level1_chain.py`` at commit 5c10fb4. The figures of section 6 come from ``python -m pytest tests/test_motis_proof.py`` on copies of that commit with each patch applied, and signoff's faults check caught both faults in ``signoff run signoff/taucompare.toml -D cellset=sample`` on the same code. The figures of section 7 come from five runs of ``python -m taucompare bench --part kernel`` at commit 5c10fb4 on an unloaded machine of 8 cores.
