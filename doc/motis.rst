.. ---------------------------------------------------------------------------
.. motis.rst  The MOTIS solver and its proof
.. ---------------------------------------------------------------------------

===========================
taucompare MOTIS datasheet
===========================

1 Scope
=======

This note describes the project's MOTIS timing solver in ``taucompare/motis/`` and gives the figures of its proof on the square-law example of the reference page (Timing simulation, sections The algorithm, Example and Correctness). The solver serves the ``motis`` and ``ita`` methods of the study. Sections 8 to 14 describe those methods on the cells, with device tables and node capacitances from ngspice, and give their clock-to-Q and data-to-Q on the sample cells ``sg13g2_dfrbp_1`` and ``sg13g2_dlhq_1`` against ngspice. Sections 15 to 19 give setup, hold and tau by the two methods, the frozen band of event skipping, where ``motis`` breaks on the regenerating loop and the cost of a point near balance. Section 20 names the runs that gave every figure.

2 Method
========

2.1 Circuit
-----------

A circuit holds solved nodes, each with one grounded capacitance and a voltage at t = 0, fixed nodes driven by piecewise-linear sources, and devices between nodes. The kernel knows three device kinds through one switch. The square-law device is the Shichman-Hodges transistor of the reference page, with a k, a threshold, no body effect and no channel-length modulation. The conductance is a linear element between two nodes, which may be negative, so that a linearised regenerating node can be built. The table device looks up the drain current of a kit transistor over its gate, drain and source voltages (section 8). The kernel receives the circuit as one named tuple of arrays, so that no two arrays of one type can take each other's place.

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
   * - a voltage outside the range of the device tables, which the look-up clamps and counts
     - at the end of the run, naming the node and time of the first clamp and the count
   * - a relaxation to the state at t = 0 still moving after its count of sweeps
     - before the first step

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

The keys of the methods on the cells are listed below. Section 12 gives the runs that chose the finest step and the default skip threshold.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Meaning
   * - ``motis.h_ps``
     - 0.25, 0.5, 1, 2, 4 ps
     - steps of the study sweeps
   * - ``motis.eps_v``
     - 0, 1e-6, 1e-5, 1e-4, 1e-3 V
     - skip thresholds of the study sweeps
   * - ``motis.default_h_ps``
     - 1 ps
     - step of the methods in CI and in the error split
   * - ``motis.default_eps_v``
     - 1e-6 V
     - skip threshold of the methods in CI and in the error split
   * - ``motis.finest_h_ps``
     - 0.125 ps
     - step of ``ita`` without skipping, the solver's reference in the error split
   * - ``motis.ci_points``
     - (0.07 ns, 0.004 pF), (0.34 ns, 0.025 pF), (1.4 ns, 0.1 pF)
     - slew and load pairs of the delay index that CI runs
   * - ``motis.relax_step_ns``, ``motis.relax_longest_ns``
     - 0.001 ns, 1e5 ns
     - first and longest pseudo-time step of the relaxation to the state at t = 0
   * - ``motis.relax_reach_v``
     - 0.05 V
     - largest move of a node in one relaxation sweep
   * - ``motis.relax_tolerance_v``, ``motis.relax_sweeps``
     - 1e-6 V, 2000
     - the relaxation's settling bound and its count of sweeps
   * - ``tables.step_v``, ``tables.margin_v``
     - 25 mV, 0.1 V
     - grid of the device tables, from -0.1 V to 1.3 V at the typical supply
   * - ``tables.charge_ramp_ns``, ``tables.charge_settle_ns``
     - 0.1 ns, 0.2 ns
     - ramp and settling of the charge runs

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

8 Device tables
===============

``python -m taucompare tables --cellset sample`` builds one current table for each device geometry of the cells, the model, W, L, ng and m of the kit's instance line. The sample cells hold seven geometries, three of ``sg13_lv_nmos`` and four of ``sg13_lv_pmos``, all of L = 130 nm and one finger. For each geometry one ngspice deck holds the transistor between the sources of its drain, gate and source, with its bulk on its rail. For each source voltage of the grid it alters the source and runs a DC sweep of the drain inside a sweep of the gate, from -0.1 V to 1.3 V in steps of 25 mV, and prints each gate voltage's row of drain currents as one result line. That is 57 points an axis and 185,193 points a table, built through the project's runner and cache like every other deck. The half with the drain below the source is filled from the other by exchanging drain and source, I(g, d, s) = -I(g, s, d), so the kernel reads one cube. Each table is written to ``build/motis/tables/mos_tt/`` with its grid and the deck's cache key.

The kernel looks the current up by trilinear interpolation and takes as derivatives the slopes of the grid cell in which the point lies. A voltage outside the grid is clamped to its end and counted, and a run with any clamp fails, naming the node and time of the first. A table file that is missing, truncated or garbled, has another grid or holds a current that is not finite fails by the geometry's name, and a DC run that fails leaves no table and no cache entry.

The table's second source (the architecture's Table 7) is a direct ngspice DC point of the same transistor halfway between grid points on all three axes, in strong inversion, three points for each of the four geometries of the sample's clock inverters, one of them with the drain below the source. The look-up lay within 0.080% of ngspice at all twelve points, against a bound of 1% (``tests/test_device_tables.py``).

9 Node capacitances
===================

The same command measures each terminal's capacitance of each geometry by charge over swing. One deck a geometry ramps the drain, the gate and the source in turn from 0 V to the supply over 0.1 ns and back, with the two other terminals at each of their four rail states in turn and the bulk on its rail. Channel conduction draws the same charge on the rising and the falling ramp, so the capacitance is the difference of the two charges that the source delivers, divided by twice the supply, and the terminal's figure is the mean of its four runs. A test recovers plain capacitors with a resistor on each terminal within 0.25% by the same decks. A solved node's grounded capacitance is the sum over the drain, gate and source terminals on it, plus the load on an output pin. A node with no terminal, or whose sum is not positive, fails the build of the circuit by name.

The terminal capacitances of the sample's geometries are listed below.

.. list-table::
   :header-rows: 1

   * - Geometry
     - Drain (fF)
     - Gate (fF)
     - Source (fF)
   * - ``sg13_lv_nmos`` W 420 nm
     - 0.4324
     - 0.6220
     - 0.4324
   * - ``sg13_lv_nmos`` W 550 nm
     - 0.5606
     - 0.8130
     - 0.5606
   * - ``sg13_lv_nmos`` W 740 nm
     - 0.7478
     - 1.0924
     - 0.7478
   * - ``sg13_lv_pmos`` W 420 nm
     - 0.3625
     - 0.5069
     - 0.3625
   * - ``sg13_lv_pmos`` W 840 nm
     - 0.7102
     - 1.0247
     - 0.7102
   * - ``sg13_lv_pmos`` W 1000 nm
     - 0.8427
     - 1.2220
     - 0.8427
   * - ``sg13_lv_pmos`` W 1120 nm
     - 0.9420
     - 1.3699
     - 0.9420

The second source of the node capacitance is the pin capacitance of the same input pin in the committed Liberty, within 20%. It misses on all four pins tried, as the table below shows. Two of the four rail states never form the gate's channel, and the Miller charge of a drain that swings against the gate is not counted, so the grounded sum lies a third below the charge that a switching input draws. A probe deck, which was not kept, gave an inverter of the two 420 nm devices of the D pin of ``sg13g2_dfrbp_1``, its output free to switch, 1.726 fF on a rising input and 1.712 fF on a falling one, against the Liberty's 1.716 fF, so the pin figure itself holds. The four cases stand on the pending list (design review, case N1).

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Node sum (fF)
     - Liberty (fF)
     - Error
   * - ``sg13g2_dfrbp_1``
     - D
     - 1.1289
     - 1.7163
     - -34.2%
   * - ``sg13g2_dfrbp_1``
     - CLK
     - 2.4623
     - 3.7256
     - -33.9%
   * - ``sg13g2_dlhq_1``
     - D
     - 1.8377
     - 2.7761
     - -33.8%
   * - ``sg13g2_dlhq_1``
     - GATE
     - 2.1170
     - 3.1996
     - -33.8%

10 Node order
=============

Input pins and rails are fixed nodes and every other net is solved. Nets joined through device channels form channel-connected components, which are levelled from the switching inputs, the clock or enable and the data, through gate-to-channel edges. Held pins are constants and give no level. A depth-first search from the clock, then the data, visits from each component the components nearest the switching inputs first, and drops the edges that reach a component on its current path, so each loop is broken where the search first meets it. The remaining graph is levelled by its longest path. Within a component, nodes with fewer channel hops to a rail come first, ties in the netlist's order. The order is printed in the run log of every command that runs the methods, as below for the two sample cells.

.. code-block:: text

   sg13g2_dfrbp_1 node order, switching CLK then D, held RESET_B
     level 1  c1 (clkneg)
     level 2  c2 (clkpos)
     level 3  c3 (Db net10 net6 net8 net7 net9)
     level 4  c4 (net12 net4 net3 net5)
     level 5  c5 (Q_N)  c6 (net2 net11)  c7 (net1)
     level 6  c8 (Q)
     loops broken at net4 into c3, net2 into c4

   sg13g2_dlhq_1 node order, switching GATE then D, held none
     level 1  c1 (Db)  c2 (GATE_B)
     level 2  c3 (GATE_BB)
     level 3  c4 (net8 net4 net9 net7 qint)
     level 4  c5 (qint_b)
     level 5  c6 (Q)
     loops broken at qint_b into c4

The master latch of ``sg13g2_dfrbp_1`` comes after both clock nets and before the slave, and the two loops that close are the master's feedback through net4 and the slave's through net2. ``tests/test_node_order.py`` reads these orders back from the printed text and checks each node along the clock-to-Q and data-to-Q paths after the gate nets of its devices, except at the two broken edges.

11 Methods on the cells
=======================

``python -m taucompare motis --cellset sample`` runs the delay points of ``taucompare/characterize/delay.py``, the same stimuli, held pins and loads as the ngspice decks, built from the same CDL reader, by ngspice and by four settings of the solver. The points carry their measures both as deck text and as objects, which the ``motis`` and ``ita`` methods evaluate on their waveforms with the header's thresholds, by straight lines between samples as ``.measure`` does. The delay procedure then reduces the values of every method alike. ``tests/test_methods.py`` gives one point's MOTIS waveforms of CLK and Q to ngspice as PWL sources with the point's own measure text, and the delays and slews agree within 0.002 ps, against a bound of 0.1 ps (the architecture's Table 7).

Each run first relaxes to its state at t = 0 with the inputs held at their t = 0 values, from 0 V on every solved node. Pseudo-time steps start at 1 ps and double each sweep up to 100 us, and each node moves by at most 50 mV a sweep, until no node moves by more than 1 uV in a step. A first cut with a fixed step of 1 ns left net3 of ``sg13g2_dfrbp_1``, which sits between two off devices, moving by 6.9 uV a sweep after 2,000 sweeps, and longer steps without the bound overshot the tables' range (design review, case N2). The run's window is the point's window plus the decks' tail of 10 ps, rounded up to a whole number of steps.

The four settings are ``motis`` at the default step and skip threshold, the same without skipping, ``ita`` at the default step and skip threshold, and ``ita`` without skipping at the finest step. Their figures go to ``build/results/sample_motis.csv``, one row for each figure, point and setting, with ngspice's figure, the error, the step, the threshold, the node updates, the sweeps and the CPU seconds of the point. The error split goes to ``build/results/sample_motis_split.csv``. ``--points ci`` runs the three slew and load pairs of ``motis.ci_points``, which CI runs, and ``--points all`` the whole index. The same command then searches setup and hold and measures tau (sections 15 to 19). With ``--points ci`` it measures tau by the two settings at the default step and threshold only, and with ``--points all`` by all four.

12 Step and skip threshold
==========================

``python -m taucompare motis --cellset sample --points all --part defaults`` runs ``ita`` without skipping at halving steps and ``motis`` at the default step at each skip threshold of the study, over the whole delay index of both sample cells. The table below gives the largest and the median change of any delay or transition when the step halves. ``ita`` converges at first order, and at 0.125 ps a halving moves no figure by more than 0.094 ps. That step is the finest step of the configuration, the solver's reference in the error split.

.. list-table::
   :header-rows: 1

   * - Step (ps)
     - Halved (ps)
     - Largest change (ps)
     - Median change (ps)
   * - 1
     - 0.5
     - 0.7514
     - 0.2552
   * - 0.5
     - 0.25
     - 0.3746
     - 0.1260
   * - 0.25
     - 0.125
     - 0.1875
     - 0.0628
   * - 0.125
     - 0.0625
     - 0.0938
     - 0.0314

The table below gives ``motis`` at h = 1 ps against ``ita`` at the finest step, for each skip threshold. The default of 1e-6 V is the largest threshold whose worst error equals the error without skipping, with 2.8 times fewer node updates. From 1e-5 V an output that settles into a large load falls asleep short of its rail, where its move in a step first drops to eps, about eps tau / h below it. At 1e-4 V Q of ``sg13g2_dfrbp_1`` into 0.3 pF stopped 54 mV below the supply, and its next fall crossed 52 ps early. At 1e-3 V a clock inverter fed by the slowest edge never wakes, and the point loses its edge (design review, case N3).

.. list-table::
   :header-rows: 1

   * - eps (V)
     - Median error (ps)
     - Worst error (ps)
     - Node updates a point
   * - 0
     - 0.294
     - 3.510
     - 90,916
   * - 1e-6
     - 0.294
     - 3.510
     - 32,820
   * - 1e-5
     - 0.294
     - -5.505
     - 26,278
   * - 1e-4
     - 0.304
     - -52.408
     - 15,500
   * - 1e-3
     - no figure
     - no figure
     - a lost edge of Q

13 Error split
==============

The error of a method's figure against ngspice splits in two parts (the architecture's section 5.6). The model error is ``ita`` without skipping at the finest step of 0.125 ps against ngspice, the error of the tables and the grounded capacitances. The solver error is ``motis`` at h = 1 ps and eps = 1e-6 V against that reference, the error of one sweep a step and of skipping. The table below gives both over the 56 points of each arc of the sample's delay index, in ps, the worst being the error of largest magnitude with its sign.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Figure
     - Model median
     - Model worst
     - Solver median
     - Solver worst
   * - ``sg13g2_dfrbp_1``
     - CLK to Q
     - ``cell_rise``
     - -38.00
     - -78.40
     - -0.32
     - -0.80
   * - ``sg13g2_dfrbp_1``
     - CLK to Q
     - ``cell_fall``
     - -33.95
     - -46.60
     - -0.14
     - -1.02
   * - ``sg13g2_dfrbp_1``
     - CLK to Q
     - ``rise_transition``
     - -1.90
     - -6.71
     - 0.30
     - 0.42
   * - ``sg13g2_dfrbp_1``
     - CLK to Q
     - ``fall_transition``
     - -2.99
     - -3.86
     - 0.22
     - 0.37
   * - ``sg13g2_dfrbp_1``
     - CLK to Q_N
     - ``cell_rise``
     - -32.10
     - -45.68
     - 0.39
     - 1.04
   * - ``sg13g2_dfrbp_1``
     - CLK to Q_N
     - ``cell_fall``
     - -44.00
     - -85.04
     - 0.31
     - 1.03
   * - ``sg13g2_dfrbp_1``
     - CLK to Q_N
     - ``rise_transition``
     - -4.15
     - -8.42
     - 0.48
     - 0.87
   * - ``sg13g2_dfrbp_1``
     - CLK to Q_N
     - ``fall_transition``
     - -10.15
     - -18.64
     - 0.44
     - 0.79
   * - ``sg13g2_dlhq_1``
     - GATE to Q
     - ``cell_rise``
     - -34.72
     - -72.14
     - -0.42
     - -0.86
   * - ``sg13g2_dlhq_1``
     - GATE to Q
     - ``cell_fall``
     - -35.79
     - -54.36
     - 0.34
     - 0.73
   * - ``sg13g2_dlhq_1``
     - GATE to Q
     - ``rise_transition``
     - -1.56
     - -4.37
     - 0.30
     - 0.45
   * - ``sg13g2_dlhq_1``
     - GATE to Q
     - ``fall_transition``
     - -2.68
     - -3.12
     - 0.24
     - 0.37
   * - ``sg13g2_dlhq_1``
     - D to Q
     - ``cell_rise``
     - -47.92
     - -73.74
     - 2.75
     - 3.51
   * - ``sg13g2_dlhq_1``
     - D to Q
     - ``cell_fall``
     - -44.54
     - -70.17
     - 0.82
     - 1.55
   * - ``sg13g2_dlhq_1``
     - D to Q
     - ``rise_transition``
     - -1.54
     - -3.48
     - 0.30
     - 0.45
   * - ``sg13g2_dlhq_1``
     - D to Q
     - ``fall_transition``
     - -2.65
     - -3.05
     - 0.24
     - 0.37

The model error dominates. Every delay of the methods is 32 to 48 ps short of ngspice on the median, which is 15 to 20% of the delays, while the transitions lie within a few picoseconds. The grounded node capacitances of section 9 lie a third below the charge that a switching node draws, and that is the likeliest cause. The solver error stays within 1.1 ps on every arc but one. On the data arc of the open latch, ``motis`` lags ``ita`` by up to 3.51 ps at the slowest data slew, where D drives qint through a transmission gate whose two nodes one sweep a step solves one after the other. That is the third prediction of the architecture's section 7.2 and is the same without skipping.

Skipping at the default threshold cut the node updates of a point from 118,864 to 46,127 on ``sg13g2_dfrbp_1`` and from 76,941 to 26,166 on ``sg13g2_dlhq_1``, the means over the 56 and 112 points of each cell, with the figures unchanged. ``ita`` at the default settings made 2.2 sweeps a step on ``sg13g2_dfrbp_1`` and 2.0 on ``sg13g2_dlhq_1``.

14 Cost against ngspice
=======================

``python -m taucompare bench --cellset sample --part methods`` builds the device tables and node charges afresh, then runs the 168 delay points of the sample by ngspice with no cache and by ``motis`` and ``ita`` at their default settings, on 8 workers. The table below gives the CPU seconds a point. ngspice's are those of its processes, start-up included, and a method's are those of the thread that ran the point, its circuit, kernel run and measures.

.. list-table::
   :header-rows: 1

   * - Method
     - CPU s a point
     - Kernel CPU s a point
     - Cheaper than ngspice
     - Aim
   * - ngspice
     - 1.1794
     -
     -
     -
   * - ``motis``, h 1 ps, eps 1e-6 V
     - 0.0314
     - 0.0157
     - 37.5 times
     - 100 times, missed
   * - ``ita``, h 1 ps, eps 1e-6 V
     - 0.0447
     - 0.0322
     - 26.4 times
     - 20 times, met

The kernel takes half of a ``motis`` point. The other half is the point's circuit and its measures in Python, so even the kernel alone would be 75 times cheaper than ngspice, short of the aim. The miss stands on the pending list. The tables took 73.1 CPU s and 17.8 s of wall time for the seven geometries, and the charges 2.4 CPU s and 0.6 s.

15 Setup and hold by the methods
================================

``python -m taucompare motis`` searches setup and hold by ``motis`` and ``ita`` at h = 1 ps and eps = 1e-6 V with the lockstep bisection of the ngspice reference. Each method takes its own relaxed clock-to-Q, the same pushout of 10%, the same capture rule (a latch is judged at the window end) and the same resolution of 0.1 ps. With ``--points ci`` it searches setup of both data edges at data slew 0.08 ns and clock slew 0.07 ns (``motis.ci_constraint_pair``), and with ``--points all`` every arc of the constraint index, 720 searches a method. The errors against the ngspice tables of the same build go to ``build/results/CELLSET_motis_constraint.csv``.

A point that a method with skipping leaves between the rails of Q stops its search, which is then reported by name and gives no value. A point that ngspice or a method without skipping leaves there resolves too late and fails, as four latch hold points of ``sg13g2_dlhq_1`` do in the sample's ngspice searches (design review, case L5). No search of either method stopped.

The table below gives the error against ngspice over the 180 arcs of each cell and constraint, in ps, the worst being the error of largest magnitude with its sign.

.. list-table::
   :header-rows: 1

   * - Cell
     - Constraint
     - ``motis`` median
     - ``motis`` worst
     - ``ita`` median
     - ``ita`` worst
   * - ``sg13g2_dfrbp_1``
     - setup
     - -31.38
     - -64.15
     - -34.37
     - -73.45
   * - ``sg13g2_dfrbp_1``
     - hold
     - 31.85
     - 70.94
     - 31.30
     - 72.68
   * - ``sg13g2_dlhq_1``
     - setup
     - -26.86
     - -120.43
     - -29.07
     - -125.80
   * - ``sg13g2_dlhq_1``
     - hold
     - 27.58
     - 104.68
     - 28.83
     - 111.15

Both methods give setup about 30 ps shorter than ngspice and hold about 30 ps longer, from the same model error that shortens their clock-to-Q (section 13). The medians of the two methods differ by 0.5 to 3.0 ps, so the solver's share is small against the model's.

16 Tau and the frozen band
==========================

The balance point of each data edge is searched by the method at eps = 0 and the same h, to the resolution of 1e-19 s. The tail is then simulated at the fit and check offsets of the ngspice method on both sides, at the setting's own eps, and fitted on the loop pair with the same residual bound of 2 ps.

A point that a method with skipping leaves within half the supply, and a point of either method whose loop resolves to the other side of the balance point, did not resolve on its side. d*(eps) is the largest offset of a side at which that happened. Only the fit offsets beyond d*(eps) are fitted, and a side with fewer than three of them gives no tau and is reported as not measurable, with its d*(eps). A point left within half the supply by a method without skipping fails the run with its cell, data edge, side, method, h and eps.

Some frozen loops of the sample stayed within half the supply to the window end, such as the keeping sides of ``sg13g2_dlhq_1`` at 3.16e-17 s, and others, woken by another node, resolved to the other side, such as the keeping side of a falling D of ``sg13g2_dfrbp_1`` out to 3.16e-16 s. Beyond d*(eps) the resolution time stops growing toward balance without any point failing to resolve, so the residual bound and not d*(eps) catches that part of the band (design review, cases L1 and L2). ``ita`` with skipping freezes in the same way as ``motis``.

The table below gives tau of each side in ps by each setting, with ngspice's from the sample's metastability table, for ``sg13g2_dfrbp_1``. A mark gives a side whose fit misses its residual bound (r) or that is not measurable (n).

.. list-table::
   :header-rows: 1

   * - Data edge, side
     - ngspice
     - ``ita`` 0.125 ps, eps 0
     - ``motis`` 1 ps, eps 0
     - ``motis`` 1 ps, eps 1e-6 V
     - ``ita`` 1 ps, eps 1e-6 V
   * - rise, new
     - 64.56
     - 45.65
     - 45.83 r
     - 42.04 r
     - 47.77 r
   * - rise, old
     - 64.59
     - 45.00
     - 46.15
     - 38.47 r
     - 37.14 r
   * - fall, new
     - 64.37
     - 44.91
     - 46.12
     - 20.82 r
     - 20.89 r
   * - fall, old
     - 64.45
     - 45.26
     - 45.95
     - n, d* 3.16e-16 s
     - n, d* 3.16e-16 s

The table below gives the same for ``sg13g2_dlhq_1``.

.. list-table::
   :header-rows: 1

   * - Data edge, side
     - ngspice
     - ``ita`` 0.125 ps, eps 0
     - ``motis`` 1 ps, eps 0
     - ``motis`` 1 ps, eps 1e-6 V
     - ``ita`` 1 ps, eps 1e-6 V
   * - rise, new
     - 55.13
     - 37.71
     - 37.80
     - 30.14 r
     - 29.27 r
   * - rise, old
     - 55.23
     - 37.77
     - 37.88
     - 41.16 r, d* 3.16e-17 s
     - 41.07 r, d* 3.16e-17 s
   * - fall, new
     - 55.05
     - 37.77
     - 37.68 r
     - 30.17 r
     - 30.49 r
   * - fall, old
     - 55.12
     - 37.70
     - 37.78
     - 40.88 r, d* 3.16e-17 s
     - 39.88 r, d* 1e-17 s

The rising D of ``sg13g2_dfrbp_1`` on the new side also has d* = 1e-17 s under both settings with skipping. ``ita`` at 0.125 ps without skipping, the solver's reference, lies 29.3% below ngspice on ``sg13g2_dfrbp_1`` and 31.6% below on ``sg13g2_dlhq_1``. That is the model error of the loop, the grounded capacitances of section 9 and the coupling of the two loop nodes counted once to ground. ``motis`` without skipping lies within 2.7% of that reference on every side of ``sg13g2_dfrbp_1`` and within 0.3% on ``sg13g2_dlhq_1``, but its tail is irregular on two sides. On the new side of a rising D of ``sg13g2_dfrbp_1`` it resolves at 609.81 ps at 1e-16 s where its neighbours put about 640 ps, a miss of 19.23 ps. The same sweep with each node's equation solved to 1e-12 V fits every side of both cells within 0.92 ps, so the irregular points come from the single Newton step of ``motis``, whose slope is that of the table cell in which the node lies (design review, case L3).

17 Where motis breaks on the loop
=================================

``python -m taucompare motis --part tau-sweep`` measures the cell's tau, the largest over its four sides, by ``motis`` at every step and threshold of the study. The table below gives its error against ngspice in percent for ``sg13g2_dfrbp_1``, with the marks of section 16.

.. list-table::
   :header-rows: 1

   * - h (ps)
     - eps 0
     - 1e-6 V
     - 1e-5 V
     - 1e-4 V
     - 1e-3 V
   * - 0.25
     - -28.76 r
     - n
     - n
     - n
     - n
   * - 0.5
     - -28.01 r
     - n
     - n
     - n
     - n
   * - 1
     - -28.55 r
     - n
     - n
     - n
     - n
   * - 2
     - -26.03 r
     - n
     - n
     - n
     - n
   * - 4
     - -15.38 r
     - 33.58 r
     - n
     - n
     - n

The table below gives the same for ``sg13g2_dlhq_1``.

.. list-table::
   :header-rows: 1

   * - h (ps)
     - eps 0
     - 1e-6 V
     - 1e-5 V
     - 1e-4 V
     - 1e-3 V
   * - 0.25
     - -24.16 r
     - n
     - n
     - n
     - n
   * - 0.5
     - -31.30
     - n
     - n
     - n
     - n
   * - 1
     - -31.41 r
     - -25.47 r
     - n
     - n
     - n
   * - 2
     - -26.89 r
     - -21.20 r
     - n
     - n
     - n
   * - 4
     - -23.72 r
     - -7.24 r
     - n
     - n
     - n

No step and threshold of the study brings tau by ``motis`` within 5% of ngspice's on either cell. The model error of about -30% comes first. Against ``ita`` at the finest step, which has the same tables and capacitances, ``motis`` lies within 5% only on ``sg13g2_dlhq_1`` at h = 0.5 ps and eps = 0, with an error of 0.47%. On ``sg13g2_dfrbp_1`` every step misses at eps = 0 through the irregular tail of case L3, although its cell tau lies within 1.9% of the reference's from 0.25 to 1 ps. Any eps from 1e-6 V up breaks the tail. The largest d*(eps) over the four sides of a cell grows with eps, as the table below gives at h = 1 ps.

.. list-table::
   :header-rows: 1

   * - eps (V)
     - ``sg13g2_dfrbp_1``
     - ``sg13g2_dlhq_1``
   * - 0
     - none
     - none
   * - 1e-6
     - 3.16e-16 s
     - 3.16e-17 s
   * - 1e-5
     - 1e-15 s
     - 1e-15 s
   * - 1e-4
     - 1e-14 s
     - 1e-14 s
   * - 1e-3
     - 1e-14 s
     - 1e-14 s

At 1e-4 V and above every fit offset of some side failed to resolve on its side, so d*(eps) reaches the largest offset tried.

18 Cost of resolution
=====================

The table below gives the node updates and CPU seconds of one point 1e-15 s from each method's own balance point on the new side of a rising D. ngspice ran the point at its own balance point in a deck of its own without cache, and its CPU seconds include the start-up of the deck.

.. list-table::
   :header-rows: 1

   * - Setting
     - ``sg13g2_dfrbp_1`` updates
     - CPU s
     - ``sg13g2_dlhq_1`` updates
     - CPU s
   * - ``motis``, 1 ps, eps 1e-6 V
     - 18,422
     - 0.014
     - 15,517
     - 0.011
   * - ``motis``, 1 ps, eps 0
     - 62,169
     - 0.024
     - 39,720
     - 0.015
   * - ``ita``, 1 ps, eps 1e-6 V
     - 58,857
     - 0.027
     - 41,528
     - 0.029
   * - ``ita``, 0.125 ps, eps 0
     - 1,002,388
     - 0.284
     - 657,420
     - 0.177
   * - ngspice
     -
     - 0.976
     -
     - 0.852

A point near balance costs ``motis`` about a seventieth of ngspice's CPU seconds and ``ita`` at the default settings about a thirtieth. Skipping cuts the node updates of ``motis`` by 3.4 and 2.6 times, while it breaks the tail (section 17). An earlier run of the command on the same kernel gave 0.006 to 0.020 CPU s for the three settings at 1 ps, so these figures move with the load of the machine.

19 Setup, hold and tau at one slew pair
=======================================

The table below gives setup and hold at data slew 0.08 ns and clock slew 0.07 ns and the cell's tau, the largest over its sides, by each method at its default settings, in ps. A tau in brackets is the largest over sides of which at least one misses its residual bound, and n/m marks a cell with a side that is not measurable.

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - ngspice
     - ``motis``
     - ``ita``
   * - ``sg13g2_dfrbp_1``
     - setup, rising D
     - 122.12
     - 103.12
     - 101.09
   * - ``sg13g2_dfrbp_1``
     - setup, falling D
     - 120.69
     - 99.25
     - 95.59
   * - ``sg13g2_dfrbp_1``
     - hold, rising D
     - -55.69
     - -37.30
     - -40.15
   * - ``sg13g2_dfrbp_1``
     - hold, falling D
     - -28.73
     - -23.81
     - -23.40
   * - ``sg13g2_dfrbp_1``
     - tau
     - 64.59
     - n/m
     - n/m
   * - ``sg13g2_dlhq_1``
     - setup, rising D
     - 109.07
     - 90.55
     - 87.31
   * - ``sg13g2_dlhq_1``
     - setup, falling D
     - 45.33
     - 31.20
     - 30.92
   * - ``sg13g2_dlhq_1``
     - hold, rising D
     - -102.52
     - -83.21
     - -79.77
   * - ``sg13g2_dlhq_1``
     - hold, falling D
     - -38.26
     - -25.23
     - -24.86
   * - ``sg13g2_dlhq_1``
     - tau
     - 55.23
     - (41.16)
     - (41.07)

Without skipping, ``motis`` at 1 ps gives (46.15) ps on ``sg13g2_dfrbp_1`` and (37.88) ps on ``sg13g2_dlhq_1``, and ``ita`` at 0.125 ps gives 45.65 and 37.77 ps with every side within its bound.

20 Runs
=======

The figures of sections 4 and 5, and the largest change of section 7, come from ``python -m pytest -s tests/test_motis_proof.py tests/test_level1_chain.py`` at commit 5c10fb4. The figures of section 6 come from ``python -m pytest tests/test_motis_proof.py`` on copies of that commit with each patch applied, and signoff's faults check caught both faults in ``signoff run signoff/taucompare.toml -D cellset=sample`` on the same code. The figures of section 7 come from five runs of ``python -m taucompare bench --part kernel`` at commit 5c10fb4 on an unloaded machine of 8 cores. The kernel has since taken the table device and the relaxation, and section 7 was not measured again.

The terminal capacitances of section 9 and the orders of section 10 were printed by ``python -m taucompare tables --cellset sample`` and ``python -m taucompare motis --cellset sample --points all`` at commit d70b4f6. The second sources of sections 8, 9 and 11 come from ``tests/test_device_tables.py``, ``tests/test_node_capacitance.py`` and ``tests/test_methods.py`` in the tests of ``.ci/run`` at commit 94e5bf8. The figures of section 12 come from ``python -m taucompare motis --cellset sample --points all --part defaults`` and those of section 13 from ``python -m taucompare motis --cellset sample --points all``, both at commit d70b4f6, whose solver is that of commit 94e5bf8. The figures of section 14 come from ``python -m taucompare bench --cellset sample --part methods`` at commit 94e5bf8, with a load average of 1.57 at its start and no other job running.

The figures of sections 15, 16, 18 and 19 come from ``python -m taucompare motis --cellset sample --points all`` at commit 38fbb7b, after ``python -m taucompare characterize --cellset sample`` at the same commit, whose ngspice tables they compare with. Those of section 17 come from ``python -m taucompare motis --cellset sample --part tau-sweep`` at commit 38fbb7b, and the fit of every side with each node's equation solved from ``tests/test_motis_loop.py::test_solved_node_equations_give_a_regular_tail``. The four unresolved ngspice points of section 15 were counted by a probe at commit bf0c3f3 that wrapped the judging of the sample's ngspice searches, and was not kept.
