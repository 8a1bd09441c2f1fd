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
     - Not built yet: ``todo:2:latch-arcs`` and ``todo:2:latch-capture-rule``.
   * - A3
     - The feedback-length fault could fail no check, since every tau check compared the patched circuit with itself.
     - high
     - The committed summary keeps the per-edge tau of ``sg13g2_dfrbp_1``, an own check recomputes it, and the patch goes into the project's netlist code.
     - Not built yet: ``todo:3:fault-feedback-length``.
   * - A4, C1
     - The setup and hold budget was two to three times too low for the windows that the slowest ramps and the write cycle need.
     - high
     - Each point is costed from its own window, and CI builds a fixed sample of two cells.
     - ``python -m taucompare bench`` measures CPU seconds per nanosecond of window and parallel efficiency, and ``.ci/run`` prints the minutes of each item of the budget table.
   * - A5
     - Levelling from every pin put the reset-driven nets first and the slave a step late.
     - medium
     - Levels over channel-connected components from the switching inputs, held pins as constants, one stated rule inside a component.
     - Not built yet: ``todo:5:node-order``.
   * - B1
     - A point that keeps the old value failed its measure and stopped the search before its first round.
     - high
     - Every point has an outcome read from the output's level at the window end and its peak. The deck measures a delay only where the output captured, so a kept point prints no failed measure.
     - ``tests/test_runner.py::test_outcomes_of_a_latch`` (captured, kept, crossed and returned, unresolved) and the outcome cases of ``tests/test_measure.py``.
   * - B3
     - A 20 ps bracket seeded from a neighbour passes at both ends, so the search stops at once.
     - high
     - A bracket that does not pass and fail is widened by doubling within the round limit, and seeds come from the project's own finished searches.
     - Not built yet: ``todo:2:setup-hold`` names the test whose first bracket lies wholly on one side.
   * - B4, C4
     - With event skipping, the loop nodes of a latch near balance fall asleep and every tail point freezes.
     - high
     - An unresolved run is a measured outcome, and the study reports the frozen offset d*(eps).
     - Not built yet: ``todo:5:skip-band``.
   * - B5
     - A corner change kept the typical supply and temperature.
     - medium
     - Supply, temperature and comparison tables come from the corner's own kit Liberty.
     - ``tests/test_signoff_config.py::test_corner_matches_the_kit_header`` at the typical corner. The other corners are not built yet: ``todo:8:corners``.
   * - C2
     - A four-point constraint index cannot meet 3 ps between points.
     - high
     - Six slews an axis, closer at the fast end, with points added where the own gate needs them.
     - Not built yet: ``todo:2:setup-hold-gate``.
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
