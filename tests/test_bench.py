# ----------------------------------------------------------------------------
# test_bench.py  Arithmetic of the characterisation bench
# ----------------------------------------------------------------------------

import pytest

from taucompare.bench import (Call, Figures, KernelFigures, Timed, figures, kernel_figures, method_costs,
                              method_verdicts, render, render_kernel, SearchRun, search_lines, targets, work)
from taucompare.characterize.common import CharacterizationError
from taucompare.motis.example import read_example

STARTUP = {"cell_a": 0.5, "cell_b": 0.25}


def record(cell="cell_a", points=3, window_ns=10.0, cpu_s=4.0, peak_kb=100_000, **changes):
    found = {"kind": "delay", "cell": cell, "points": points, "window_s": window_ns * 1e-9, "cpu_s": cpu_s,
             "wall_s": cpu_s * 1.1, "peak_kb": peak_kb, "cached": False}
    return found | changes


def made(efficiency=0.9, net_rate=0.25):
    return Figures(points=1, decks=1, cpu_s=1.0, wall_s=1.0, rate=net_rate, net_rate=net_rate,
                   efficiency=efficiency, peak_kb=1, concurrent_kb=1)


class Fake:
    """A simulator that runs one deck a point and returns the points."""

    def __init__(self):
        self.records = []

    def batch(self, jobs):
        found = []
        for kind, cell, points, _ in jobs:
            self.records += [record(kind=kind, cell=cell) for _ in points]
            found.append(points)
        return found


# ---- Timed simulator -------------------------------------------------------

def test_timed_keeps_the_records_of_each_call():
    timed = Timed(Fake())
    assert timed("capacitance", "cell_a", [1, 2], ()) == [1, 2]
    timed("delay", "cell_b", [3], ())
    assert [(call.kind, len(call.records)) for call in timed.calls] == [("capacitance", 2), ("delay", 1)]
    assert [record["cell"] for record in timed.calls[1].records] == ["cell_b"]


# The bench's characterisation crashed at the first unresolved point of a search without these
@pytest.mark.parametrize("freezes, lists", [(False, True), (True, False)])
def test_timed_passes_on_the_simulator_rules(freezes, lists):
    simulator = Fake()
    simulator.label, simulator.freezes, simulator.lists_other_side = "ngspice", freezes, lists
    timed = Timed(simulator)
    assert (timed.label, timed.freezes, timed.lists_other_side) == ("ngspice", freezes, lists)


def test_timed_refuses_overlapping_calls():
    class Nested(Fake):
        def batch(self, jobs):
            return timed.batch(jobs)

    timed = Timed(Nested())
    with pytest.raises(CharacterizationError, match="overlapped"):
        timed("delay", "cell_a", [1], ())


def test_timed_keeps_one_call_for_a_batch_of_cells():
    timed = Timed(Fake())
    assert timed.batch([("constraint", "cell_a", [1, 2], ()), ("constraint", "cell_b", [3], ())]) == [[1, 2], [3]]
    call, = timed.calls
    assert (call.kind, sorted(record["cell"] for record in call.records)) == ("constraint", ["cell_a", "cell_a", "cell_b"])


def test_timed_refuses_a_batch_of_two_kinds():
    with pytest.raises(CharacterizationError, match="mixed"):
        Timed(Fake()).batch([("constraint", "cell_a", [1], ()), ("delay", "cell_a", [2], ())])


# ---- Figures ---------------------------------------------------------------

def test_figures_of_one_call():
    first = record("cell_a", points=3, window_ns=10.0, cpu_s=4.0, peak_kb=100_000)
    second = record("cell_b", points=5, window_ns=30.0, cpu_s=8.0, peak_kb=300_000)
    found = figures([Call("delay", 10.0, (first, second))], 2, STARTUP)
    assert (found.points, found.decks) == (8, 2)
    assert found.cpu_s == pytest.approx(12.0, rel=1e-6, abs=0)
    assert found.wall_s == pytest.approx(10.0, rel=1e-6, abs=0)
    assert found.rate == pytest.approx(12.0 / 40.0)
    assert found.net_rate == pytest.approx((12.0 - 0.5 - 0.25) / 40.0)
    assert found.efficiency == pytest.approx(12.0 / (10.0 * 2))


def test_given_wall_time_replaces_the_calls_sum():
    calls = [Call("delay", 3.0, (record(),)), Call("delay", 5.0, (record(),))]
    assert figures(calls, 1, STARTUP).wall_s == pytest.approx(8.0, rel=1e-6, abs=0)
    assert figures(calls, 1, STARTUP, wall_s=9.0).efficiency == pytest.approx(8.0 / 9.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [(100_000, 300_000, 200_000), (300_000, 200_000, 100_000)])
def test_peak_and_concurrent_bound_in_either_order(order):
    call = Call("delay", 1.0, tuple(record(peak_kb=peak) for peak in order))
    assert figures([call], 2, STARTUP).peak_kb == 300_000
    assert figures([call], 2, STARTUP).concurrent_kb == 500_000
    assert figures([call], 1, STARTUP).concurrent_kb == 300_000
    assert figures([call], 8, STARTUP).concurrent_kb == 600_000


@pytest.mark.parametrize("reverse", [False, True])
def test_concurrent_bound_is_the_largest_call(reverse):
    calls = [Call("capacitance", 1.0, (record(peak_kb=400_000),)),
             Call("delay", 1.0, (record(peak_kb=150_000), record(peak_kb=200_000)))]
    found = figures(calls[::-1] if reverse else calls, 8, STARTUP)
    assert found.concurrent_kb == 400_000
    assert found.peak_kb == 400_000


@pytest.mark.parametrize("change", [{"cached": True}, {"cpu_s": 0.0}, {"window_s": -1e-9}, {"peak_kb": "many"},
                                    {"cell": "cell_c"}])
def test_bad_record_fails(change):
    with pytest.raises(CharacterizationError):
        figures([Call("delay", 1.0, (record(**change),))], 8, STARTUP)


def test_record_without_a_field_fails():
    garbled = record()
    del garbled["cpu_s"]
    with pytest.raises(CharacterizationError, match="cpu_s"):
        figures([Call("delay", 1.0, (garbled,))], 8, STARTUP)


@pytest.mark.parametrize("calls, wall", [([], None), ([Call("delay", 1.0, ())], None),
                                         ([Call("delay", 0.0, (record(),))], None),
                                         ([Call("delay", 1.0, (record(),))], 0.0)])
def test_nothing_to_measure_fails(calls, wall):
    with pytest.raises(CharacterizationError):
        figures(calls, 8, STARTUP, wall)


# ---- Targets ---------------------------------------------------------------

@pytest.mark.parametrize("efficiency, workers, met", [(0.85, 8, True), (0.849, 8, False), (1.0, 7, False)])
def test_efficiency_target(efficiency, workers, met):
    assert targets(made(efficiency=efficiency), workers)[0][2] is met


@pytest.mark.parametrize("rate, met", [(0.299, True), (0.301, False), (0.201, True), (0.199, False)])
def test_rate_target(rate, met):
    assert targets(made(net_rate=rate), 8)[1][2] is met


def test_table_columns_line_up():
    lines = render([("delay", made()), ("total", made())])
    assert len({len(line) for line in lines}) == 1


# ---- Work of a characterisation --------------------------------------------

def test_work_counts_cached_decks_and_sums_each_kind():
    calls = [Call("delay", 2.0, (record(cpu_s=4.0), record(cpu_s=0.0, cached=True))),
             Call("constraint", 1.0, (record(kind="constraint", points=5, cpu_s=6.0),))]
    lines = work(calls, 4)
    assert lines[1].split() == ["delay", "6", "2", "1", "4.0", "2.0", "50.0%"]
    assert lines[2].split() == ["constraint", "5", "1", "0", "6.0", "1.0", "150.0%"]
    assert lines[3].split() == ["total", "11", "3", "1", "10.0", "3.0", "83.3%"]
    assert lines[4].split() == ["cell_a", "11", "3", "1", "10.0"]


def test_work_sums_each_cell_in_either_order():
    first, second = record(cell="cell_a", cpu_s=2.0, points=1), record(cell="cell_b", cpu_s=5.0, points=4)
    for records in ((first, second), (second, first)):
        lines = work([Call("delay", 1.0, records)], 2)
        assert [line.split() for line in lines[-2:]] == [["cell_a", "1", "1", "0", "2.0"],
                                                          ["cell_b", "4", "1", "0", "5.0"]]


# ---- Kernel ----------------------------------------------------------------

def test_kernel_counts_every_node_at_every_step_without_skipping():
    example = read_example()
    full, skipped = kernel_figures(example, stages=2, thresholds=(0.0, 1e-4), repeats=2)
    steps = round(example.stop / example.h)
    assert (full.steps, full.updates, full.repeats) == (steps, 2 * steps, 2)
    assert 0 < skipped.updates < full.updates
    assert full.cpu_s > 0 and full.rate > 0


def test_kernel_rate_by_hand():
    assert KernelFigures(eps=0.0, steps=10, updates=80, cpu_s=0.5, repeats=4).rate == 640.0


def test_kernel_without_a_timed_run_fails():
    with pytest.raises(CharacterizationError, match="0 timed kernel runs"):
        kernel_figures(read_example(), stages=2, repeats=0)


def test_kernel_table_gives_each_share_of_the_first_row():
    rows = [KernelFigures(0.0, 1000, 8000, 1.0, 100), KernelFigures(1e-4, 1000, 2000, 0.5, 100)]
    lines = render_kernel(rows)
    assert len(lines) == 3 and "100.0%" in lines[1] and "25.0%" in lines[2]
    assert len({len(line) for line in lines}) == 1


# ---- Setup and hold before and after ---------------------------------------

def made_run(name, tally, cpu_s):
    found = Figures(points=sum(sum(counts) for counts in tally.values()), decks=8, cpu_s=cpu_s, wall_s=100.0,
                    rate=0.2, net_rate=0.18, efficiency=0.7, peak_kb=1024, concurrent_kb=8192)
    return SearchRun(name, (), tally, found)


# Wave 0 of four searches, then a wave of two that only the after run finished
def test_search_lines_give_the_points_a_search_by_wave():
    before = made_run("before", {0: [17, 17, 16, 18], 1: [12, 13]}, 400.0)
    after = made_run("after", {0: [17, 17, 16, 18], 1: [10, 9]}, 300.0)
    lines = search_lines([before, after])
    assert lines[0].startswith(" " * 12) and "points" in lines[0]
    assert lines[1].split()[:4] == ["before", "93", "8", "400.0"]
    assert lines[2].split()[:4] == ["after", "87", "8", "300.0"]
    assert lines[4].split() == ["wave", "searches", "before", "points", "after", "points"]
    assert lines[5].split() == ["0", "4", "17.00", "17.00"]
    assert lines[6].split() == ["1", "2", "12.50", "9.50"]
    assert lines[7].split() == ["all", "6", "15.50", "14.50"]


def test_search_lines_mark_a_wave_that_one_run_lacks():
    lines = search_lines([made_run("before", {0: [17, 17]}, 40.0), made_run("after", {0: [17, 15], 1: [9]}, 30.0)])
    assert lines[6].split() == ["1", "1", "-", "9.00"]


# ---- Methods against ngspice -----------------------------------------------

MOTIS_LABEL = "motis h 1 ps eps 1e-06 V"
ITA_LABEL   = "ita h 1 ps eps 1e-06 V"


def method_records(count, cpu_s):
    """`count` point records of one method, their CPU seconds summing to cpu_s."""
    return [{"cpu_s": cpu_s / count} for _ in range(count)]


def four_points(motis_cpu_s=1.0, ita_cpu_s=5.0):
    """ngspice's 100 CPU s over two decks of two points each, 25 s a point."""
    decks = [record(points=2, cpu_s=40.0), record(points=2, cpu_s=60.0)]
    return method_costs(decks, {MOTIS_LABEL: method_records(4, motis_cpu_s), ITA_LABEL: method_records(4, ita_cpu_s)})


def test_method_costs_count_points_and_cpu_seconds():
    rows = four_points()
    assert [(row.name, row.points) for row in rows] == [("ngspice", 4), (MOTIS_LABEL, 4), (ITA_LABEL, 4)]
    assert [row.per_point for row in rows] == pytest.approx([25.0, 0.25, 1.25], rel=1e-12)


@pytest.mark.parametrize("count", [3, 5], ids=["fewer", "more"])
def test_method_costs_of_unequal_point_counts_fail(count):
    decks = [record(points=2, cpu_s=40.0), record(points=2, cpu_s=60.0)]
    counts = sorted((count, 4))
    with pytest.raises(CharacterizationError, match=rf"unequal numbers of points, \[{counts[0]}, {counts[1]}\]"):
        method_costs(decks, {MOTIS_LABEL: method_records(4, 1.0), ITA_LABEL: method_records(count, 5.0)})


def test_method_without_a_run_fails_naming_it():
    with pytest.raises(CharacterizationError, match=f"bench: {ITA_LABEL} ran no point"):
        method_costs([record(points=4)], {MOTIS_LABEL: method_records(4, 1.0), ITA_LABEL: []})
    with pytest.raises(CharacterizationError, match="bench: ngspice ran no point"):
        method_costs([], {MOTIS_LABEL: method_records(4, 1.0)})


def test_method_of_no_cpu_time_fails_naming_it():
    with pytest.raises(CharacterizationError, match=f"bench: {MOTIS_LABEL} took 0.0 CPU s"):
        method_costs([record(points=4)], {MOTIS_LABEL: method_records(4, 0.0)})


def test_method_costs_check_ngspice_records():
    with pytest.raises(CharacterizationError, match="came from the cache"):
        method_costs([record(points=4, cached=True)], {MOTIS_LABEL: method_records(4, 1.0)})


# 25 s a point over 0.25 s is 100 and over 1.25 s is 20, each exact in binary
@pytest.mark.parametrize("motis_cpu_s, ita_cpu_s, met", [
    (1.0,              5.0,              (True, True)),
    (1.0 * (1 + 1e-9), 5.0,              (False, True)),
    (1.0,              5.0 * (1 + 1e-9), (True, False)),
], ids=["at_both_aims", "motis_just_below", "ita_just_below"])
def test_method_verdicts_at_and_just_below_each_aim(motis_cpu_s, ita_cpu_s, met):
    verdicts = method_verdicts(four_points(motis_cpu_s, ita_cpu_s))
    assert [(name, aim, found) for name, _, aim, found in verdicts] == \
        [(MOTIS_LABEL, 100.0, met[0]), (ITA_LABEL, 20.0, met[1])]
    assert [ratio for _, ratio, _, _ in verdicts] == \
        pytest.approx([100.0 / (motis_cpu_s / 1.0), 20.0 / (ita_cpu_s / 5.0)], rel=1e-12)
