# ----------------------------------------------------------------------------
# test_bisection.py  Lockstep bisection on known thresholds
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from taucompare.characterize.bisection import Search, SearchError, Terms, Verdict, lockstep, round_limit
from taucompare.characterize.common import CharacterizationError

# Offsets and resolutions are powers of two, so every midpoint is exact and
# brackets that start apart end on the same value.
THRESHOLD = 37.3
EXPECTED  = 38.0    # the first multiple of the resolution 1 above the threshold


class Fake:
    """An evaluate function that passes from a threshold on, counting its calls.

    With direction -1 the offsets are mirrored, so the passing end lies below
    the failing end.
    """

    def __init__(self, direction=1, threshold=THRESHOLD, raise_in_round=None):
        self.direction, self.threshold, self.raise_in_round = direction, threshold, raise_in_round
        self.calls = []

    def __call__(self, requests):
        self.calls.append([(search.name, offset) for search, offset in requests])
        if len(self.calls) == self.raise_in_round:
            raise OSError("ngspice stopped")
        verdicts = []
        for search, offset in requests:
            passed = self.direction * offset >= self.threshold
            verdicts.append(Verdict(passed, "captured" if passed else "kept"))
        return verdicts


def search(direction, passing, failing, resolution=1.0, name="sg13g2_dfrbp_1 D setup_rising rise"):
    return Search(name, direction * passing, direction * failing, resolution)


# ---- Brackets and widening -------------------------------------------------

@pytest.mark.parametrize("direction", (1, -1))
@pytest.mark.parametrize("passing, failing, widenings", (
    (64.0,  0.0, 0),    # holds the threshold from the start
    (16.0,  0.0, 1),    # wholly on the failing side
    (80.0, 64.0, 1),    # wholly on the passing side
))
def test_widened_bracket_finds_same_value(direction, passing, failing, widenings):
    found = search(direction, passing, failing)
    values = lockstep([found], Fake(direction), widenings=1)
    assert values == {found.name: direction * EXPECTED}
    assert found.widenings == widenings
    assert found.rounds == 7


@pytest.mark.parametrize("direction", (1, -1))
def test_value_is_passing_end_within_resolution(direction):
    found = search(direction, 64.0, 0.0, resolution=0.25)
    value = lockstep([found], Fake(direction), widenings=0)[found.name]
    assert THRESHOLD <= direction * value <= THRESHOLD + 0.25


@pytest.mark.parametrize("direction", (1, -1))
def test_widenings_exactly_used_and_one_too_many(direction):
    # 2, 6, 14 and 30 fail and 62 passes, four widenings in all
    found = search(direction, 2.0, 0.0)
    assert lockstep([found], Fake(direction), widenings=4) == {found.name: direction * EXPECTED}
    assert found.widenings == 4

    short = search(direction, 2.0, 0.0)
    with pytest.raises(SearchError, match=f"{short.name}: no bracket after 3 widenings"):
        lockstep([short], Fake(direction), widenings=3)
    assert [direction * offset for offset, _, _ in short.seen] == [2.0, 0.0, 6.0, 14.0, 30.0]


def test_never_bracketed_fails_with_every_result():
    found = search(1, 2.0, 1.0)
    with pytest.raises(SearchError) as error:
        lockstep([found], Fake(threshold=-math.inf), widenings=2)
    message = str(error.value)
    assert found.name in message
    assert [offset for offset, _, _ in found.seen] == [2.0, 1.0, -1.0, -5.0]
    for offset, passed, detail in found.seen:
        assert passed
        assert f"{offset!r} passed ({detail})" in message
    assert error.value.failures.keys() == {found.name}
    assert found.value is None


def test_not_monotonic_fails_at_once():
    fake = Fake(direction=-1, threshold=-10.0)
    found = search(1, 64.0, 0.0)
    with pytest.raises(SearchError, match="not monotonic") as error:
        lockstep([found], fake, widenings=4)
    assert len(fake.calls) == 1
    assert "64.0 failed (kept)" in str(error.value) and "0.0 passed (captured)" in str(error.value)


def test_bracket_within_resolution_needs_one_round():
    found = search(1, 38.0, 37.25)
    assert lockstep([found], Fake(), widenings=0) == {found.name: 38.0}
    assert found.rounds == 1


# ---- Round limit -----------------------------------------------------------

def test_default_round_limit():
    assert round_limit(64.0, 1.0, 0) == 8
    assert round_limit(65.0, 1.0, 0) == 9
    assert round_limit(64.0, 1.0, 3) == 14
    assert round_limit(0.5, 1.0, 1) == 4


@pytest.mark.parametrize("direction", (1, -1))
def test_round_limit_just_reached(direction):
    # One round for both ends, four widening rounds, five halvings of 32
    found = search(direction, 2.0, 0.0)
    assert lockstep([found], Fake(direction), widenings=4, rounds=10) == {found.name: direction * EXPECTED}
    assert found.rounds == 10


@pytest.mark.parametrize("direction", (1, -1))
def test_round_limit_just_passed(direction):
    found = search(direction, 2.0, 0.0)
    with pytest.raises(SearchError, match="round limit of 9") as error:
        lockstep([found], Fake(direction), widenings=4, rounds=9)
    assert found.name in str(error.value)
    assert f"bracket {direction * 38.0!r} passing to {direction * 36.0!r} failing" in str(error.value)
    assert found.rounds == 9 and found.value is None


# ---- Terms -----------------------------------------------------------------

NAMED = Terms(passing="capturing", failing="keeping", passed="captured", failed="kept")


def named(passing, failing):
    return Search("sg13g2_dlhq_1 D rise", passing, failing, 1.0, terms=NAMED)


def test_terms_name_the_ends_of_a_search_without_bracket():
    found = named(2.0, 1.0)
    with pytest.raises(SearchError) as error:
        lockstep([found], Fake(threshold=-math.inf), widenings=1)
    message = str(error.value)
    assert "the keeping end -1.0 did not behave" in message
    assert "2.0 captured (captured); 1.0 captured (captured); -1.0 captured (captured)" in message
    assert "passing" not in message and "failing" not in message and "passed" not in message


def test_terms_name_the_ends_of_a_search_that_is_not_monotonic():
    with pytest.raises(SearchError, match="the capturing end kept and the keeping end captured, so the figure"):
        lockstep([named(64.0, 0.0)], Fake(direction=-1, threshold=-10.0), widenings=4)


def test_terms_name_the_ends_at_the_round_limit():
    with pytest.raises(SearchError, match=r"bracket 38.0 capturing to 36.0 keeping"):
        lockstep([named(2.0, 0.0)], Fake(), widenings=4, rounds=9)


# ---- Lockstep --------------------------------------------------------------

def test_one_call_a_round_with_one_request_per_open_search():
    fake = Fake()
    searches = [search(1, 64.0, 0.0, name="wide"), search(1, 40.0, 32.0, name="narrow"),
                search(1, 16.0, 0.0, name="widened"), search(1, 38.5, 37.0, resolution=2.0, name="done")]
    values = lockstep(searches, fake, widenings=1)

    assert values == {"wide": 38.0, "narrow": 38.0, "widened": 38.0, "done": 38.5}
    assert [found.rounds for found in searches] == [7, 4, 7, 1]
    assert len(fake.calls) == 7
    assert [name for name, _ in fake.calls[0]] == ["wide", "wide", "narrow", "narrow", "widened", "widened",
                                                  "done", "done"]
    open_by_round = [["wide", "narrow", "widened"]] * 3 + [["wide", "widened"]] * 3
    assert [[name for name, _ in call] for call in fake.calls[1:]] == open_by_round


def test_other_searches_finish_beside_a_failed_one():
    searches = [search(1, 16.0, 0.0, name="unbracketed"), search(1, 64.0, 0.0, name="held")]
    with pytest.raises(SearchError) as error:
        lockstep(searches, Fake(), widenings=0)
    assert error.value.values == {"held": 38.0}
    assert list(error.value.failures) == ["unbracketed"]
    assert "held" not in str(error.value)
    assert isinstance(error.value, CharacterizationError)


def test_evaluate_raising_in_round_three_gives_no_value():
    fake = Fake(raise_in_round=3)
    searches = [search(1, 64.0, 0.0, name="first"), search(1, 40.0, 32.0, name="second")]
    with pytest.raises(OSError, match="ngspice stopped") as error:
        lockstep(searches, fake, widenings=0)
    assert "round 3" in error.value.__notes__[0]
    assert "first" in error.value.__notes__[0] and "second" in error.value.__notes__[0]
    assert len(fake.calls) == 3
    assert all(found.value is None for found in searches)


def test_numpy_bool_verdict_accepted():
    found = search(1, 64.0, 0.0)
    values = lockstep([found], lambda requests: [(np.bool_(offset >= THRESHOLD), "") for _, offset in requests], 0)
    assert values == {found.name: 38.0}


# ---- Bad input -------------------------------------------------------------

@pytest.mark.parametrize("passing, failing, resolution, complaint", (
    (1.0,     0.0,  0.0,    "resolution 0.0 is not positive"),
    (1.0,     0.0,  -1.0,   "resolution -1.0 is not positive"),
    (1.0,     1.0,  0.1,    "passing and failing ends are both 1.0"),
    (math.nan, 0.0, 0.1,    "passing nan is not a finite number"),
    (1.0, math.inf, 0.1,    "failing inf is not a finite number"),
    (1.0,     None, 0.1,    "failing None is not a number"),
))
def test_bad_search(passing, failing, resolution, complaint):
    with pytest.raises(ValueError, match=f"sg13g2_dlhq_1 D hold: {complaint}"):
        Search("sg13g2_dlhq_1 D hold", passing, failing, resolution)


def test_wrong_verdict_count():
    with pytest.raises(ValueError, match="2 offsets asked and 1 verdicts returned, for the searches only"):
        lockstep([search(1, 64.0, 0.0, name="only")], lambda requests: [(True, "")], widenings=0)


@pytest.mark.parametrize("verdict", (1, (1, ""), ("yes", ""), (True, None), (0.5, "captured")))
def test_verdict_not_bool(verdict):
    with pytest.raises(TypeError, match="only: the verdict at 64.0"):
        lockstep([search(1, 64.0, 0.0, name="only")], lambda requests: [verdict] * len(requests), widenings=0)


def test_repeated_name():
    with pytest.raises(ValueError, match="named more than once: twice"):
        lockstep([search(1, 64.0, 0.0, name="twice"), search(1, 32.0, 0.0, name="twice")], Fake(), widenings=0)


@pytest.mark.parametrize("widenings, rounds", ((-1, None), (1.5, None), (0, 0)))
def test_bad_counts(widenings, rounds):
    with pytest.raises(ValueError, match="for the searches only"):
        lockstep([search(1, 64.0, 0.0, name="only")], Fake(), widenings=widenings, rounds=rounds)


def test_search_runs_once():
    found = search(1, 64.0, 0.0)
    lockstep([found], Fake(), widenings=0)
    with pytest.raises(ValueError, match="has already run"):
        lockstep([found], Fake(), widenings=0)


# ---- Undecided points ------------------------------------------------------

class Undecided(Fake):
    """The Fake, whose points between `low` and the threshold are undecided."""

    def __init__(self, low, direction=1):
        super().__init__(direction)
        self.low = low

    def __call__(self, requests):
        verdicts = super().__call__(requests)
        return [Verdict(None, "Q unresolved") if self.low <= self.direction * offset < self.threshold else verdict
                for (_, offset), verdict in zip(requests, verdicts)]


@pytest.mark.parametrize("direction", (1, -1))
def test_an_undecided_midpoint_stops_its_search_there(direction):
    found = search(direction, 64.0, 0.0)
    with pytest.raises(SearchError) as error:
        lockstep([found], Undecided(30.0, direction), widenings=1)
    assert found.rounds == 2 and found.value is None
    assert found.seen[-1] == (direction * 32.0, None, "Q unresolved")
    assert f"the point at {direction * 32.0!r} is undecided, so the search stops there" in str(error.value)
    assert f"{direction * 32.0!r} undecided (Q unresolved)" in str(error.value)


def test_an_undecided_end_stops_its_search_before_any_bisection():
    found = search(1, 64.0, 32.0)
    with pytest.raises(SearchError) as error:
        lockstep([found], Undecided(30.0), widenings=1)
    assert found.rounds == 1 and len(found.seen) == 2
    assert "the point at 32.0 is undecided" in str(error.value)


def test_a_search_beside_an_undecided_one_finishes():
    stopped, finished = search(1, 64.0, 0.0, name="stopped"), search(1, 64.0, 0.0, name="finished")
    evaluate = Undecided(30.0)

    def split(requests):
        verdicts = evaluate(requests)
        return [verdict if item.name == "stopped" else Verdict(offset >= THRESHOLD, "")
                for (item, offset), verdict in zip(requests, verdicts)]

    with pytest.raises(SearchError) as error:
        lockstep([stopped, finished], split, widenings=1)
    assert error.value.values == {"finished": EXPECTED}
    assert set(error.value.failures) == {"stopped"}


# The search visits 32, 48, 40, 36, 38 and then 37, the last midpoint below the threshold
def test_a_band_that_holds_the_last_midpoint_stops_the_search():
    found = search(1, 64.0, 0.0)
    with pytest.raises(SearchError):
        lockstep([found], Undecided(37.0), widenings=1)
    assert [offset for offset, _, _ in found.seen] == [64.0, 0.0, 32.0, 48.0, 40.0, 36.0, 38.0, 37.0]


def test_a_band_just_past_the_last_midpoint_leaves_the_search_its_value():
    found = search(1, 64.0, 0.0)
    assert lockstep([found], Undecided(math.nextafter(37.0, 38.0)), widenings=1) == {found.name: EXPECTED}
