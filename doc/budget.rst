.. ---------------------------------------------------------------------------
.. budget.rst  Measured cost of the reference runs
.. ---------------------------------------------------------------------------

===========================
taucompare measured budget
===========================

1 Scope
=======

This note gives the measured cost of the work that stages 1 to 4 build, against the budget of the architecture (section 9). The items that later stages build are not measured here. All figures come from the machine on which the project was built, which has 8 cores. Section 2 is the benchmark of stage 1, kept as it was measured.

2 Benchmark of the reference runs
=================================

``python -m taucompare bench --cellset sample`` characterises the sample afresh into ``build/bench`` with no cache hit. Stage 1 builds only ``sg13g2_dfrbp_1`` of the sample, so the figures are those of one flip-flop. The run below was made at commit cb5fd1c, with a load average of 0.60 at its start. The table gives its figures.

.. list-table::
   :header-rows: 1

   * - Kind
     - Points
     - Decks
     - CPU (s)
     - Wall (s)
     - CPU s per ns, net of start-up
     - Parallel efficiency
   * - capacitance
     - 3
     - 3
     - 2.5
     - 1.2
     - 0.210
     - 25.3%
   * - delay
     - 56
     - 8
     - 95.8
     - 12.5
     - 0.238
     - 96.0%
   * - total
     - 59
     - 11
     - 98.2
     - 13.7
     - 0.238
     - 89.3%

The start-up cost of a deck was 0.319 CPU seconds, the mean of three runs of one still point. The largest ngspice process used 109 MiB, and the bound on all processes that may run together was 873 MiB. This run met both targets of the stage, a parallel efficiency of at least 85% on 8 cores and a cost per nanosecond of window within 20% of 0.25 s. The targets do not hold from run to run, however. Four more runs at commit a1623ab on an unloaded machine gave efficiencies of 85.9, 79.9, 82.4 and 81.2% and costs of 0.178, 0.207, 0.189 and 0.204 s per ns, while the CPU seconds of the identical work ranged from 78 to 98. Both targets therefore stand on the pending list as misses with these figures. Splitting the delay points into two or three decks a worker was tried and not kept. Those runs are not named, so their figures are not given.

The decks of this project run with a maximum time step of 5 ps, where the architecture's figure of 0.25 s per ns was taken at 2 ps. The runs above measure the cost at 5 ps only. No kept run measures the cost or the clock-to-Q of the same deck at 2 ps, so the saving and the accuracy of the longer step are not given here. Efficiency falls when other jobs load the machine, since each ngspice process then gets less than a core, so every figure of this note is taken with no other job running unless its run says otherwise.

3 Setup and hold
================

Stage 2 adds setup and hold by lockstep bisection and the latch arcs. The run below is the sample's characterisation in ``.ci/run`` on a clean clone of main at commit a2d2f57, with an empty HOME and no cache. The table gives the work of each kind of deck.

.. list-table::
   :header-rows: 1

   * - Kind
     - Points
     - Decks
     - CPU (s)
     - Wall (s)
     - Parallel efficiency
   * - capacitance
     - 5
     - 5
     - 3.0
     - 0.8
     - 47.1%
   * - delay
     - 168
     - 8
     - 170.3
     - 39.9
     - 53.4%
   * - constraint
     - 8294
     - 504
     - 6121.4
     - 1117.9
     - 68.4%
   * - total
     - 8467
     - 517
     - 6294.7
     - 1158.6
     - 67.9%

The same run split the work by cell as follows.

.. list-table::
   :header-rows: 1

   * - Cell
     - Points
     - CPU (s)
     - CPU s per point
   * - ``sg13g2_dfrbp_1``
     - 4209
     - 4309.4
     - 1.02
   * - ``sg13g2_dlhq_1``
     - 4258
     - 1985.2
     - 0.47

Table 8 of the architecture planned 1,440 setup and hold points and 1,300 CPU seconds for a flip-flop on a 6 by 6 index. The index now has 10 data slews and 9 clock slews, 2.5 times the pairs, because six slews an axis missed the 3 ps gate (design review, case S8). A search took 11.0 points on the mean, against the plan's 10, since the first searches start from the wide bracket and some seeded ones widen. The relaxed points add 2 for each slew pair of each cell. ``sg13g2_dfrbp_1`` thus took about 3.3 times the plan's CPU seconds for setup and hold, and its points cost 1.02 CPU s each, where the plan assumed 0.9.

``python -m taucompare bench --cellset sample --workers 6`` at commit 7f6a599, confined to six cores by ``taskset`` while the two-core run of section 4 used the other two, ran the same 8,294 constraint points in 6,146.5 CPU s, with 0.198 CPU s per ns of window net of start-up and 68.4% efficiency. The identical work took 6,121.4 and 6,146.5 CPU s in the two runs. ``make bench`` at commit 8c238cb, on a clean clone with 8 workers and no other job running, ran the sample's 8,663 points in 16.8 minutes and 5,209.7 CPU s at 65.4% efficiency, with the same 8,294 constraint points in 4,931.4 CPU s at 67.2%.

Parallel efficiency stays below the 85% of stage 1 because the first waves of searches hold fewer open searches than there are workers, and each round waits for its slowest deck. ``make study`` at commit 84aef1b characterised the five cells in 47.5 minutes on 8 cores, with 21,113 points and 16,788 CPU s at 73.8% efficiency. The architecture planned about 8,200 CPU s and 19 minutes for the five cells.

``make study`` was run again at commit 8c238cb, with the metastability of stage 3, on a clean clone with an empty HOME, no cache and 8 cores. It took 46.5 minutes. Its characterisation of the five cells took 44.3 minutes for 21,603 points in 911 decks and 15,981.7 CPU s at 75.3% efficiency, of which setup and hold took 20,704 points and 14,988.4 CPU s at 76.7%. The tau summary took 0.4 minutes from the cache and ``signoff`` on the five cells the rest, with SIGNOFF PASS.

4 CI items
==========

``.ci/run`` prints the minutes of each item of the architecture's CI budget (Table 9). The run of section 3 gave the minutes below on 8 cores. Its processes used 6,720 CPU seconds in all.

.. list-table::
   :header-rows: 1

   * - Item
     - Minutes, 8 cores
   * - install (apt check, venv, PyPI)
     - 1.0
   * - ngspice characterisation of the sample
     - 19.4
   * - tests
     - 1.7
   * - device tables and node charges
     - not built in this stage
   * - MOTIS and ITA sample
     - not built in this stage
   * - signoff, whole, on the sample
     - 1.0
   * - total
     - 23.0

The architecture's budget gives CI 60 minutes on 2 cores. A run of ``.ci/run`` at commit 7f6a599 on a clean clone with an empty HOME, confined to cores 0 and 1 by ``taskset``, gave the minutes below. A bench ran on the other six cores for its first 26 minutes.

.. list-table::
   :header-rows: 1

   * - Item
     - Minutes, 2 cores
   * - install (apt check, venv, PyPI)
     - 1.2
   * - ngspice characterisation of the sample
     - 71.8
   * - tests
     - 3.5
   * - signoff, whole, on the sample
     - 1.2
   * - total
     - 77.8

CI therefore missed the budget on 2 cores, and the miss stood on the pending list as ``miss:ci:two-core-minutes`` until the run at the end of section 7. The sample used 6,251.8 CPU s, close to the 8-core run's 6,294.7 CPU s, but the setup and hold rounds ran at 72.1% efficiency. With two workers each round gave each cell one deck, and a deck of ``sg13g2_dfrbp_1`` costs about twice one of ``sg13g2_dlhq_1``. At full efficiency the sample alone would still take 52 minutes. Setup and hold take 97% of the sample's CPU seconds, and their index cannot shrink without missing the 3 ps gate (design review, case S8). One test of that run failed, because it took one worker for every core of the machine rather than of the process. It was mended before the final commit.

The same steps were timed again at commit c42c321, after stages 3 and 4, on a clean clone with an empty HOME and no cache, confined to cores 6 and 7 by ``taskset`` while other ngspice jobs ran on the remaining six cores. ``make sample``, which made ``.venv`` first, took 66.2 minutes, ``make test`` 5.8 minutes and ``make signoff CELLSET=sample`` 3.3 minutes. These three alone come to 75.3 minutes, so the miss stands.

Stage 3 adds the metastability of the sample to its characterisation, the gate, checks and tau check to the tests, and the feedback-length fault to signoff. A run of ``.ci/run`` on a clean clone of main at commit e708adb, with an empty HOME on 8 cores, gave the minutes below. It ended with CI PASS.

.. list-table::
   :header-rows: 1

   * - Item
     - Minutes, 8 cores
   * - install (apt check, venv, PyPI)
     - 1.2
   * - ngspice characterisation of the sample
     - 19.5
   * - tests
     - 2.1
   * - signoff, whole, on the sample
     - 1.5
   * - total
     - 24.3

Stage 4 adds the solver's proof, kernel and level 1 tests to the tests item, and its two faults to signoff's fault check, which runs the proof tests on a patched copy for each. A run of ``.ci/run`` on a clean clone of main at commit 006dfe2, with an empty HOME on 8 cores, gave the minutes below. It ended with CI PASS, 1,235 tests passed with the one listed miss, and signoff's faults check took 62 s for its four faults.

.. list-table::
   :header-rows: 1

   * - Item
     - Minutes, 8 cores
   * - install (apt check, venv, PyPI)
     - 0.8
   * - ngspice characterisation of the sample
     - 14.0
   * - tests
     - 2.0
   * - signoff, whole, on the sample
     - 1.3
   * - total
     - 18.1

5 Metastability
===============

Stage 3 adds the balance search, the tails and their checks. The sample's metastability in ``python -m taucompare characterize --cellset sample`` at commit 0528190 with the stage's changes uncommitted, on 8 workers and with no metastability deck in the cache, gave the figures below.

.. list-table::
   :header-rows: 1

   * - Kind
     - Points
     - Decks
     - CPU (s)
     - Wall (s)
     - Parallel efficiency
   * - metastability
     - 196
     - 148
     - 131.4
     - 40.1
     - 41.0%

The same work in the CI run at commit e708adb took 195.9 CPU s and 60.8 s of wall time, at 40.3% efficiency. Each cell took 98 points. Each of its two balance searches took 35 points, the two ends of the bracket and 33 midpoints to narrow 600 ps to 1e-19 s, and each of its four sides took seven tail points. Table 8 of the architecture planned 90 points and 80 CPU s for a flip-flop, so the measured cost lies near the plan. The efficiency is low because each round of the balance searches holds one deck for each data edge, four decks for eight workers. The wall time is about a minute, so the searches were not spread over more decks.

Timed on the loop pair, a tail point costs what it did at Q, since the same decks measure both. Since stage 3c each side also runs the end point of its balance search, eight tail points a side. The second sources of section 5 of ``doc/metastability.rst`` add, for each cell, the balance end point of each side, a direct failure window bisected to 1% in ln d on every side that is not quiet, one direct run for the lag of each side that is not quiet, and one growth run for each data edge. ``python -m taucompare tau-summary --cellset all`` on the deck texts of commit e42eb73, run just before that commit with every deck run afresh but nine growth runs read from the cache, took 216.6 s on 8 workers and 902.5 CPU s for 719 points. The balance searches took 350 points and 455.4 CPU s, the tails 160 points and 166.9 CPU s, and the second sources 209 points and 280.2 CPU s. The second sources of one cell run before the next, in batches of three or four points, so they kept about half of the workers busy (design review, section 14, case L7). The check of the planted faults in ``signoff``, which searches ``sg13g2_dfrbp_1`` again on the feedback fault's copy and runs the solver's proof tests on two more, took 76 s for its four faults in the CI run at commit c42c321.

6 MOTIS kernel
==============

Stage 4 builds the MOTIS kernel and proves it on the square-law inverter chain of the reference page. ``python -m taucompare bench --part kernel`` runs a chain of eight inverters of the example at h = 1 ps over 1 ns, once to compile and then 500 times for each skip threshold, and divides the node updates by the CPU seconds of the process. Five runs at commit 5c10fb4 on an unloaded machine of 8 cores gave the figures below, each the median of the five with the range in brackets.

.. list-table::
   :header-rows: 1

   * - eps (V)
     - Node updates
     - CPU s a run
     - Node updates a CPU second
   * - 0
     - 8000
     - 8.59e-4 (8.34e-4 to 8.76e-4)
     - 9.32e6 (9.13e6 to 9.60e6)
   * - 1e-4
     - 3319
     - 6.34e-4 (6.29e-4 to 6.65e-4)
     - 5.24e6 (4.99e6 to 5.28e6)

The update counts are those of the reference page's section Complexity, 8000 without skipping and 3319 with eps = 1e-4 V. Solving the two medians for a cost a node update and a cost a step gives about 48 ns an update and 0.47 us a step. So skipping 59% of the updates saves only 26% of the time on this small chain, since each step still records every node and visits every node of the order. Three runs at commit e30ad0f, before the device, node and sweep functions were inlined into the run, took 1.18, 1.24 and 1.62 ms a run without skipping. The kernel compiles in about 10 s the first time it runs in a checkout, and numba keeps the result in the package's ``__pycache__`` for later runs.

The architecture budgets a MOTIS run of a flip-flop over 3 ns at h = 1 ps at 50 ms. At the costs above, a circuit of 30 solved nodes with square-law devices would take about 3000 (0.47 + 30 x 0.048) us, or 6 ms. The table device of stage 5 costs more an update than the square law, and it is not measured here.

7 Setup and hold made cheaper
=============================

Setup and hold took 97% of the sample's CPU seconds at stage 2. Three changes make their searches cheaper without changing what they find. Each later wave seeds its bracket with a width measured on the committed tables (``config/seed_widths.toml``), each batch runs three decks a worker shared by simulated time and device count, longest first, and a flip-flop's window ends at the pushout limit and the settling after the reference crossing or the last data crossing, whichever is later. ``python -m taucompare bench --part search --cellset sample --workers 8`` runs the sample's setup and hold afresh the stage-2 way and then the configured way, and compares their tables. Its run at commit 57b0757 on a clean clone, with no other job running, gave the figures below.

.. list-table::
   :header-rows: 1

   * - Way
     - Points
     - Decks
     - CPU (s)
     - Wall (s)
     - CPU s a ns
     - CPU s a ns, net
     - Parallel efficiency
   * - stage 2
     - 8294
     - 504
     - 4894.8
     - 913.1
     - 0.161
     - 0.156
     - 67.0%
   * - configured
     - 7706
     - 1458
     - 4414.6
     - 623.6
     - 0.169
     - 0.151
     - 88.5%

The configured way took 9.8% fewer CPU seconds and 32% less wall time. Its points simulated 26,100 ns of window against 30,400 ns, 3.39 ns a point against 3.67 ns, for the decided windows. The start-up of the PSP models in each of three times as many decks took about 470 CPU s, against about 150 CPU s at stage 2. The points of a search by wave were as follows.

.. list-table::
   :header-rows: 1

   * - Wave
     - Searches
     - Points, stage 2
     - Points, configured
   * - 0
     - 32
     - 17.00
     - 17.00
   * - 1
     - 40
     - 12.40
     - 12.35
   * - 2
     - 88
     - 12.20
     - 11.73
   * - 3
     - 272
     - 10.81
     - 10.10
   * - 4
     - 288
     - 10.00
     - 8.78
   * - all
     - 720
     - 11.02
     - 10.20

``python -m taucompare seed-widths`` at commit df1630a measured the bilinear prediction of each wave on the 20 setup and hold tables of ``lib/all``. The medians of the error run from 33.95 ps in wave 1 to 4.22 ps in wave 4, and the largest from 75.47 to 6.72 ps. A bisection to 0.1 ps costs two ends and the logarithm of its bracket, so a bracket that holds the largest error costs more than one that now and then widens. The widths chosen for the fewest points are 10.763, 5.382, 1.345 and 1.345 ps a side, which the measured tables put at 12.34, 11.79, 10.11 and 8.72 points a search, against 12.40, 12.23, 10.76 and 10.00 with the fixed 20 ps. The run above came within 0.1 point of each. The aim of half the CPU seconds of stage 2 is therefore not met by these three changes, and the miss stands on ``signoff/pending`` as ``miss:constraint:half-the-cpu``.

The tables of the two ways agree within the resolution of 0.1 ps at 719 of the 720 entries of the sample. One hold entry of ``sg13g2_dfrbp_1`` moved by 0.100144 ps, which ``doc/design_review.rst``, case P6, explains and ``signoff/pending`` lists.

``make study`` at commit df1630a, on a clean clone with an empty HOME, no cache and 8 cores, took 34.4 minutes, of which about a minute made ``.venv``. Its characterisation of the five cells took 30.0 minutes for 20,149 points in 1,894 decks and 12,948.8 CPU s at 90.0% efficiency, of which setup and hold took 19,250 points and 12,077.3 CPU s at 90.6%. At commit 8c238cb the same step took 44.3 minutes, and setup and hold 20,704 points and 14,988.4 CPU s at 76.7%, so the five cells' setup and hold took 19.4% fewer CPU seconds and 7.0% fewer points. The tau summary took 1.5 minutes and ``signoff`` on the five cells ended with SIGNOFF PASS. ``python -m taucompare compare-tables`` of its ``lib/all`` against the committed one kept 1,798 of 1,800 entries within 0.1 ps, and moved two setup entries by -0.110 and +0.108 ps (design review, case P6).

A run of ``.ci/run`` on a clean clone of main at commit 2b8ffd7, with an empty HOME and no cache, confined to cores 0 and 1 by ``taskset`` with no other job running, gave the minutes below. It ended with CI PASS, 1,778 tests passed with the six listed misses, and SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Item
     - Minutes, 2 cores
   * - install (apt check, venv, PyPI)
     - 0.7
   * - ngspice characterisation of the sample
     - 32.1
   * - tests
     - 3.2
   * - signoff, whole, on the sample
     - 2.0
   * - total
     - 38.0

CI therefore meets the architecture's 60 minutes on 2 cores, and ``miss:ci:two-core-minutes`` has left the pending list. On 2 workers the sample's setup and hold took 7,706 points and 3,439.4 CPU s at 97.8% efficiency, against 72.1% in the two-core run at commit 7f6a599. Each batch holds six decks for two workers, so a round no longer waits on one deck of ``sg13g2_dfrbp_1``. The 2 workers spent fewer CPU seconds than the 8 of the bench run, 3,439.4 against 4,414.6, and started 374 decks against 1,458. The runs did not part the start-up of the decks from the other causes of the difference.

8 Methods on the cells
======================

Stage 5 adds the device tables and node charges of the sample's geometries and the ``motis`` and ``ita`` methods on three clock-to-Q points of each sample cell to CI, in the items of Table 9 that earlier stages left unbuilt. A run of ``.ci/run`` on a clean clone of main at commit 94e5bf8, with an empty HOME and no cache on 8 cores, gave the minutes below. Its sign-off ended with SIGNOFF FAIL, since the patch of the planted fault ``denominator_sign_flipped`` no longer applied to the kernel (design review, case N8). The patch was written again at the next commit, and the minutes of the other items stand.

.. list-table::
   :header-rows: 1

   * - Item
     - Minutes, 8 cores
     - Budget, 8 cores
   * - install (apt check, venv, PyPI)
     - 1.1
     - 2
   * - ngspice characterisation of the sample
     - 12.8
     - 8
   * - tests
     - 4.2
     - 3
   * - device tables and node charges
     - 0.3
     - 1
   * - MOTIS and ITA sample
     - 0.1
     - 1
   * - signoff, whole, on the sample
     - 2.2
     - 6
   * - total
     - 20.7
     - 21

The device tables of the seven geometries took 81.1 CPU s and 18.2 s of wall time there, 1.30 million DC points, and the charges 2.5 CPU s for 84 points. Table 9 planned about 2.0 million DC points and 300 charge runs, since it counted a geometry's tables over the whole cube rather than the half with the drain above the source. The MOTIS and ITA item ran the nine CI points of the sample by ngspice afresh and by four settings of the methods in 5.2 s. A ``motis`` point of ``sg13g2_dfrbp_1`` at h = 1 ps and eps = 1e-6 V took 48 ms of CPU, its circuit, run and measures, over a mean window of 7.0 ns in ``python -m taucompare motis --cellset sample --points all`` at commit 9dfd028, and an ``ita`` point 67 ms, against the architecture's 50 ms and 250 ms for a run of 3 ns. ``doc/motis.rst``, section 14, gives the cost of a point of each method against ngspice.

A run of ``.ci/run`` on a clean clone of main at commit 9dfd028, with an empty HOME and no cache, confined to cores 0 and 1 by ``taskset``, gave the minutes below. It ended with CI PASS, 2,280 tests passed with the ten listed misses, and SIGNOFF PASS with the four planted faults caught in 171 s. For 17.6 minutes of its sample item, signoff's faults check of the working tree ran on the other six cores, so the sample's minutes carry that load.

.. list-table::
   :header-rows: 1

   * - Item
     - Minutes, 2 cores
     - Budget, 2 cores
   * - install (apt check, venv, PyPI)
     - 1.1
     - 3
   * - ngspice characterisation of the sample
     - 46.3
     - 29
   * - tests
     - 5.7
     - 5
   * - device tables and node charges
     - 1.0
     - 2
   * - MOTIS and ITA sample
     - 0.2
     - 1
   * - signoff, whole, on the sample
     - 3.2
     - 10
   * - total
     - 57.5
     - 50

CI thus ends within the specification's 60 minutes on 2 cores with 2.5 minutes to spare. The items of this stage take 1.2 of them. The sample took 46.3 minutes against 32.1 at commit 2b8ffd7, on a machine that was not otherwise idle, and 44.3 in the two-core run of the review of stages 3b and 4 at commit 6084417, so the margin rests on the sample's setup and hold, which the next issue of the setup and hold search makes cheaper.

9 Setup, hold and tau by the methods
====================================

The second part of stage 5 adds to the MOTIS and ITA item of CI two setup searches a cell and method from the wide bracket, the tau of each cell by both methods at their default settings, with its balance searches at eps = 0, and one point near balance by each method and by ngspice. A run of ``.ci/run`` on a clean clone of main at commit edc385a, with an empty HOME and no cache on 8 cores, gave the minutes below. It ended with CI PASS, 2,507 tests passed with the twenty listed misses, and SIGNOFF PASS with the four planted faults caught in 93 s.

.. list-table::
   :header-rows: 1

   * - Item
     - Minutes, 8 cores
     - Budget, 8 cores
   * - install (apt check, venv, PyPI)
     - 1.1
     - 2
   * - ngspice characterisation of the sample
     - 11.9
     - 8
   * - tests
     - 3.6
     - 3
   * - device tables and node charges
     - 0.3
     - 1
   * - MOTIS and ITA sample
     - 0.2
     - 1
   * - signoff, whole, on the sample
     - 1.8
     - 6
   * - total
     - 18.9
     - 21

The MOTIS and ITA item, ``make motis CELLSET=sample POINTS=ci`` at commit 756e06b, which prints each cell's node order once, took 17.4 s of wall time when confined to cores 0 and 1 by ``taskset`` in that clone, with the nine ngspice delay points run afresh. The whole of ``.ci/run`` was not run on 2 cores for this stage. Its 2-core total of section 8, 57.5 minutes, grows by this item's 0.1 minute and by the five new test files, which took 20.7 s of wall time in one process at commit 756e06b, so the margin to the specification's 60 minutes shrinks below two minutes and rests on the sample's setup and hold as before.

``python -m taucompare motis --cellset sample --points all`` at commit 38fbb7b, with the ngspice points from the cache, took 116 s of wall time on 8 cores for 1,440 setup and hold searches and the tau of four settings, and ``--part tau-sweep`` 75 s for the 25 settings of the study and the reference.
