.. ---------------------------------------------------------------------------
.. budget.rst  Measured cost of the stage-1 reference runs
.. ---------------------------------------------------------------------------

==================================
taucompare stage-1 measured budget
==================================

1 Scope
=======

This note gives the measured cost of the work that stage 1 builds, against the budget of the architecture (section 9). The items that later stages build are not measured here. All figures come from the machine on which the project was built, which has 8 cores.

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

The start-up cost of a deck was 0.319 CPU seconds, the mean of three runs of one still point. The largest ngspice process used 109 MiB, and the bound on all processes that may run together was 873 MiB. This run met both targets of the stage, a parallel efficiency of at least 85% on 8 cores and a cost per nanosecond of window within 20% of 0.25 s. The targets do not hold from run to run, however. Four more runs at commit a1623ab on an unloaded machine gave efficiencies of 85.9, 79.9, 82.4 and 81.2% and costs of 0.178, 0.207, 0.189 and 0.204 s per ns, while the CPU seconds of the identical work ranged from 78 to 98. Both targets therefore stand on the pending list as misses with these figures. Splitting the delay points into two or three decks a worker gave 73.8 to 86.3% and was not kept.

The decks of this project run with a maximum time step of 5 ps, where the architecture's figure of 0.25 s per ns was taken at 2 ps. A probe deck of ``sg13g2_dfrbp_1`` with one point of 7 ns took 4.4 s at 2 ps, about 0.55 s per ns after start-up, and 2.0 s at 5 ps, and the two steps gave clock-to-Q 0.1 ps apart. The 5 ps step is therefore the one that meets the budget. A run made while other ngspice jobs loaded the machine gave an efficiency of 58.1%, since each process then got about two thirds of a core.

3 CI items
==========

``.ci/run`` prints the minutes of each item of the architecture's CI budget (Table 9). A run on a clean clone of main at commit 83784b3, with an empty HOME, gave the minutes below.

.. list-table::
   :header-rows: 1

   * - Item
     - Minutes, 8 cores
   * - install (apt check, venv, PyPI)
     - 1.3
   * - tests
     - 0.4
   * - device tables and node charges
     - not built in this stage
   * - ngspice characterisation of the sample
     - 0.3
   * - MOTIS and ITA sample
     - not built in this stage
   * - signoff, whole, on the sample
     - 0.3
   * - total
     - 2.3
