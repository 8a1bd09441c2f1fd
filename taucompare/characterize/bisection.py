# ----------------------------------------------------------------------------
# bisection.py  Lockstep bisection of independent searches
# ----------------------------------------------------------------------------

import dataclasses
import math
from typing import NamedTuple

import numpy as np

from .common import CharacterizationError


class SearchError(CharacterizationError):
    """Searches that ended without a value, each named with what it saw."""

    def __init__(self, failures, values):
        self.failures = failures    # {name: reason}
        self.values   = values      # {name: value} of the searches that finished
        super().__init__("\n".join(failures.values()))


class Verdict(NamedTuple):
    passed: bool | None    # None where the point is undecided, which stops its search
    detail: str = ""       # for error messages only


class Terms(NamedTuple):
    """Words of a search's messages for its two ends and their verdicts."""
    passing: str = "passing"
    failing: str = "failing"
    passed:  str = "passed"
    failed:  str = "failed"


@dataclasses.dataclass
class Search:
    """A bracket of a passing and a failing offset, narrowed to its resolution."""

    name:       str
    passing:    float
    failing:    float
    resolution: float

    seen:       list = dataclasses.field(default_factory=list)   # (offset, passed, detail)
    rounds:     int = 0
    widenings:  int = 0
    value:      float | None = None
    reason:     str | None = None
    checking:   tuple = ("passing", "failing")   # ends to simulate before the bracket holds
    terms:      Terms = Terms()

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name:
            raise ValueError(f"a search needs a name, not {self.name!r}")
        for end in ("passing", "failing", "resolution"):
            given = getattr(self, end)
            try:
                setattr(self, end, float(given))
            except (TypeError, ValueError):
                raise ValueError(f"{self.name}: {end} {given!r} is not a number") from None
            if not math.isfinite(getattr(self, end)):
                raise ValueError(f"{self.name}: {end} {given!r} is not a finite number")
        if not self.resolution > 0:
            raise ValueError(f"{self.name}: resolution {self.resolution!r} is not positive")
        if self.passing == self.failing:
            raise ValueError(f"{self.name}: passing and failing ends are both {self.passing!r}")

    @property
    def width(self):
        return abs(self.failing - self.passing)

    @property
    def open(self):
        return self.value is None and self.reason is None

    def offsets(self):
        """The offsets that this search asks for in its next round."""
        if self.checking:
            return [getattr(self, end) for end in self.checking]
        return [self.passing + (self.failing - self.passing) / 2]

    def history(self):
        terms = self.terms
        said = {True: terms.passed, False: terms.failed, None: "undecided"}
        return "; ".join(f"{offset!r} {said[passed]}" + (f" ({detail})" if detail else "")
                         for offset, passed, detail in self.seen)


def round_limit(width, resolution, widenings):
    """Rounds allowed to a search of first width `width`, widenings included."""
    return max(0, math.ceil(math.log2(width / resolution))) + 2 + 2 * widenings


# ---- Steps of one search ---------------------------------------------------

def _fail(search, reason):
    search.reason = f"{search.name}: {reason}. Seen: {search.history()}"


def _widen(search, side, widenings):
    """Move the end `side`, which did not behave, twice the width beyond it."""
    if search.widenings >= widenings:
        _fail(search, f"no bracket after {search.widenings} widenings, the {getattr(search.terms, side)} end "
                      f"{getattr(search, side)!r} did not behave")
        return
    search.widenings += 1
    step = 2 * (search.failing - search.passing)
    if side == "failing":
        search.passing, search.failing = search.failing, search.failing + step
    else:
        search.failing, search.passing = search.passing, search.passing - step
    search.checking = (side,)


def _advance(search, results, widenings, limit):
    """Take one round's results ({offset: passed}) and decide the next step."""
    undecided = [offset for offset, passed in results.items() if passed is None]
    if undecided:
        _fail(search, f"the point at {undecided[0]!r} is undecided, so the search stops there")
        return
    if search.checking:
        behaved = {end: results[getattr(search, end)] == (end == "passing") for end in search.checking}
        if behaved.get("passing") is False and behaved.get("failing") is False:
            terms = search.terms
            _fail(search, f"the {terms.passing} end {terms.failed} and the {terms.failing} end {terms.passed}, "
                          "so the figure is not monotonic")
            return
        wrong = [end for end, good in behaved.items() if not good]
        if wrong:
            _widen(search, wrong[0], widenings)
        else:
            search.checking = ()
    else:
        (midpoint, passed), = results.items()
        if passed:
            search.passing = midpoint
        else:
            search.failing = midpoint

    if search.reason:
        return
    if not search.checking and search.width <= search.resolution:
        search.value = search.passing
    elif search.rounds >= limit:
        _fail(search, f"unfinished after the round limit of {limit}, bracket {search.passing!r} "
                      f"{search.terms.passing} to {search.failing!r} {search.terms.failing}")


# ---- Lockstep --------------------------------------------------------------

def _verdicts(answer, requests, round_number):
    """The verdicts of one round, checked against the requests."""
    answer = list(answer)
    if len(answer) != len(requests):
        names = ", ".join(dict.fromkeys(search.name for search, _ in requests))
        raise ValueError(f"round {round_number}: {len(requests)} offsets asked and {len(answer)} verdicts "
                         f"returned, for the searches {names}")
    verdicts = []
    for (search, offset), verdict in zip(requests, answer):
        if not (isinstance(verdict, tuple) and len(verdict) == 2):
            raise TypeError(f"{search.name}: the verdict at {offset!r} is {verdict!r}, not (passed, detail)")
        passed, detail = verdict
        if not (passed is None or isinstance(passed, (bool, np.bool_))) or not isinstance(detail, str):
            raise TypeError(f"{search.name}: the verdict at {offset!r} is {verdict!r}, not a bool or None and a "
                            "text")
        verdicts.append(Verdict(None if passed is None else bool(passed), detail))
    return verdicts


def lockstep(searches, evaluate, widenings, rounds=None):
    """{name: passing end} of every search, all advanced one round per call of evaluate.

    evaluate takes a list of (search, offset), the searches in the order given, and
    returns a Verdict or a (passed, detail) pair for each, in the same order. A
    point whose passed is None is undecided, and its search stops and fails there.
    """
    searches = list(searches)
    names = [search.name for search in searches]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"searches named more than once: {', '.join(repeated)}")
    if not isinstance(widenings, int) or widenings < 0:
        raise ValueError(f"widenings {widenings!r} is not a count, for the searches {', '.join(names)}")
    if rounds is not None and (not isinstance(rounds, int) or rounds < 1):
        raise ValueError(f"rounds {rounds!r} is not a positive count, for the searches {', '.join(names)}")
    for search in searches:
        if search.seen or not search.open:
            raise ValueError(f"{search.name}: has already run")
    limits = {search.name: rounds if rounds is not None else round_limit(search.width, search.resolution, widenings)
              for search in searches}

    round_number = 0
    while open_searches := [search for search in searches if search.open]:
        round_number += 1
        requests = [(search, offset) for search in open_searches for offset in search.offsets()]
        try:
            answer = evaluate(requests)
        except Exception as error:
            error.add_note(f"Raised in round {round_number} of the open searches: "
                           + ", ".join(search.name for search in open_searches))
            raise
        verdicts = _verdicts(answer, requests, round_number)

        results = {search.name: {} for search in open_searches}
        for (search, offset), verdict in zip(requests, verdicts):
            search.seen.append((offset, verdict.passed, verdict.detail))
            results[search.name][offset] = verdict.passed
        for search in open_searches:
            search.rounds += 1
            _advance(search, results[search.name], widenings, limits[search.name])

    # A search that failed stopped alone, and the others ran on to their values
    values = {search.name: search.value for search in searches if search.reason is None}
    failures = {search.name: search.reason for search in searches if search.reason is not None}
    if failures:
        raise SearchError(failures, values)
    return values
