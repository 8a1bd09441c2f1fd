# ----------------------------------------------------------------------------
# test_batch.py  Decks of several cells in one pool
# ----------------------------------------------------------------------------

import dataclasses
import fcntl
import threading

import pytest

from conftest import FLOP, LATCH
from taucompare.characterize import common
from taucompare.characterize.common import CharacterizationError, Ngspice
from taucompare.spice.deck import Point
from taucompare.spice.runner import SimulationError, run_decks
from taucompare.stimulus import Source, Stimulus


def still_points(cell, count, stop):
    sources = tuple(Source(pin, cell.held.get(pin, 0)) for pin in cell.inputs)
    return [Point(index, Stimulus(sources, 1e-15, stop), "", ()) for index in range(count)]


class Recorder:
    """Stands in for the runner and keeps the decks of each call."""

    def __init__(self):
        self.calls = []

    def __call__(self, decks, folders, kit, cache, count):
        self.calls.append((decks, folders, count))
        return [({point.index: {} for point in deck.points},
                 {"cell": deck.cell, "points": len(deck.points), "cached": number % 2 == 1, "cpu_s": 1.5 * number})
                for number, deck in enumerate(decks)]


def simulator(tmp_path, kit, study, header, netlists, written, workers, decks_per_worker=1):
    chosen = dataclasses.replace(study, workers=workers, decks_per_worker=decks_per_worker)
    return Ngspice(kit, chosen, header, netlists, dict(written), tmp_path)


# The flip-flop has 34 devices and the latch 18, so 12 points of the one and
# 12 of the other cost 34 to 18 and share 8 workers as 5.2 to 2.8 decks
def test_decks_are_shared_by_simulated_time_and_devices(tmp_path, monkeypatch, kit, study, header, netlists, cells,
                                                        written):
    recorder = Recorder()
    monkeypatch.setattr(common, "run_decks", recorder)
    ngspice = simulator(tmp_path, kit, study, header, netlists, written, 8)
    assert [len(netlists[name].devices) for name in (FLOP, LATCH)] == [34, 18]
    flop, latch = still_points(cells[FLOP], 12, 3e-9), still_points(cells[LATCH], 12, 3e-9)
    found = ngspice.batch([("constraint", cells[FLOP], flop, ("Q",)), ("constraint", cells[LATCH], latch, ("Q",))])

    decks, folders, count = recorder.calls[0]
    assert count == 8
    assert [deck.cell for deck in decks].count(FLOP) == 5 and [deck.cell for deck in decks].count(LATCH) == 3
    assert len(set(folders)) == len(folders)
    assert sorted(found[0]) == list(range(12)) and sorted(found[1]) == list(range(12))


# Unweighted, as the bench runs stage 2, the same points share the workers 4 to 4
def test_unweighted_decks_are_shared_by_simulated_time(tmp_path, monkeypatch, kit, study, header, netlists, cells,
                                                      written):
    recorder = Recorder()
    monkeypatch.setattr(common, "run_decks", recorder)
    ngspice = simulator(tmp_path, kit, study, header, netlists, written, 8)
    ngspice.weighted = False
    ngspice.batch([("constraint", cells[FLOP], still_points(cells[FLOP], 12, 3e-9), ("Q",)),
                   ("constraint", cells[LATCH], still_points(cells[LATCH], 12, 3e-9), ("Q",))])
    decks, _, _ = recorder.calls[0]
    assert [deck.cell for deck in decks].count(FLOP) == 4 and [deck.cell for deck in decks].count(LATCH) == 4


# Three decks a worker on 2 workers give the two cells 4 and 2 decks, which run
# longest first, and each result still reaches its own job and point
def test_decks_run_longest_first(tmp_path, monkeypatch, kit, study, header, netlists, cells, written):
    recorder = Recorder()
    monkeypatch.setattr(common, "run_decks", recorder)
    ngspice = simulator(tmp_path, kit, study, header, netlists, written, 2, decks_per_worker=3)
    flop = [Point(index, Stimulus(point.stimulus.sources, 1e-15, (1 + index) * 1e-9), "", ())
            for index, point in enumerate(still_points(cells[FLOP], 8, 1e-9))]
    latch = still_points(cells[LATCH], 6, 4e-9)
    found = ngspice.batch([("delay", cells[FLOP], flop, ("Q",)), ("delay", cells[LATCH], latch, ("Q",))])

    decks, _, _ = recorder.calls[0]
    costs = [sum(point.stimulus.stop for point in deck.points) * len(netlists[deck.cell].devices) for deck in decks]
    assert costs == sorted(costs, reverse=True) and len(set(costs)) > 1
    assert [deck.cell for deck in decks].count(FLOP) == 4 and [deck.cell for deck in decks].count(LATCH) == 2
    assert sorted(found[0]) == list(range(8)) and sorted(found[1]) == list(range(6))


@pytest.mark.parametrize("costs, workers, decks_per_worker, expected", [
    ((3.0, 1.0), 2, 1, [2, 1]),
    ((1.0, 3.0), 2, 1, [1, 2]),
    ((3.0, 1.0), 2, 3, [4, 2]),
    ((1.0, 1000.0), 2, 3, [1, 6]),
])
def test_deck_counts_follow_the_cost(costs, workers, decks_per_worker, expected):
    assert common.deck_counts(costs, workers, decks_per_worker) == expected


@pytest.mark.parametrize("costs", ((0.0, 0.0), (float("nan"), 1.0)))
def test_deck_counts_of_no_cost_fail(costs):
    with pytest.raises(CharacterizationError, match="cannot be shared"):
        common.deck_counts(costs, 2, 1)


def test_small_job_still_gets_a_deck(tmp_path, monkeypatch, kit, study, header, netlists, cells, written):
    recorder = Recorder()
    monkeypatch.setattr(common, "run_decks", recorder)
    ngspice = simulator(tmp_path, kit, study, header, netlists, written, 2)
    ngspice.batch([("constraint", cells[FLOP], still_points(cells[FLOP], 20, 3e-9), ("Q",)),
                   ("constraint", cells[LATCH], still_points(cells[LATCH], 1, 3e-9), ("Q",))])
    decks, _, _ = recorder.calls[0]
    assert [deck.cell for deck in decks] == [FLOP, FLOP, LATCH]


def test_batch_waits_for_another_process_on_the_build_folder(tmp_path, monkeypatch, kit, study, header, netlists,
                                                              cells, written):
    recorder = Recorder()
    monkeypatch.setattr(common, "run_decks", recorder)
    ngspice = simulator(tmp_path, kit, study, header, netlists, written, 1)
    lock = tmp_path / "runs" / "batch.lock"
    lock.parent.mkdir(parents=True)
    with lock.open("w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        worker = threading.Thread(target=ngspice, args=("delay", cells[FLOP], still_points(cells[FLOP], 1, 1e-9), ("Q",)))
        worker.start()
        worker.join(timeout=0.5)
        assert worker.is_alive() and not recorder.calls
    worker.join(timeout=10)
    assert not worker.is_alive() and len(recorder.calls) == 1


def test_each_batch_reports_its_progress(tmp_path, monkeypatch, capsys, kit, study, header, netlists, cells,
                                         written):
    monkeypatch.setattr(common, "run_decks", Recorder())
    ngspice = simulator(tmp_path, kit, study, header, netlists, written, 3)
    ngspice.batch([("delay", cells[FLOP], still_points(cells[FLOP], 6, 1e-9), ("Q",))])
    ngspice.batch([("constraint", cells[LATCH], still_points(cells[LATCH], 2, 1e-9), ("Q",))])
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == [
        "batch 1 (delay): 3 decks, 2 run, 6 points; so far 3 decks (2 run), 6 points, 4.5 CPU s",
        "batch 2 (constraint): 2 decks, 1 run, 2 points; so far 5 decks (3 run), 8 points, 6.0 CPU s"]


def test_job_without_points_fails(tmp_path, kit, study, header, netlists, cells, written):
    ngspice = simulator(tmp_path, kit, study, header, netlists, written, 2)
    with pytest.raises(CharacterizationError, match=f"{LATCH} constraint: a simulator call with no point"):
        ngspice.batch([("constraint", cells[FLOP], still_points(cells[FLOP], 2, 1e-9), ("Q",)),
                       ("constraint", cells[LATCH], [], ("Q",))])


def test_decks_and_run_folders_must_pair(tmp_path, kit):
    with pytest.raises(SimulationError, match="2 decks were given 1 run folders"):
        run_decks([object(), object()], [tmp_path / "w0"], kit, None, 2)


def test_one_worker_a_core_counts_the_cores_this_process_may_use(monkeypatch):
    from taucompare.spice import runner
    monkeypatch.setattr(runner.os, "sched_getaffinity", lambda pid: {0, 3})
    monkeypatch.setattr(runner.os, "cpu_count", lambda: 8)
    assert runner.workers(0) == 2
    assert runner.workers(5) == 5
