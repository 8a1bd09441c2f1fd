# ----------------------------------------------------------------------------
# test_skip_band.py  Frozen band of event skipping around balance
# ----------------------------------------------------------------------------
# With eps > 0 the loop nodes sleep near balance, and a band of offsets around
# it no longer resolves as at eps = 0 (architecture, sections 5.4 and 6.4,
# design review D3). A search that classes points by the pair's level then
# ends on the band's edge, while the search at eps = 0 with the same step ends
# on balance. Each test prints its figures, so that `pytest -s` gives them.

import functools
import itertools

import pytest

from square_law_loop import CLOSE, STORE, STORE_N, Ending, run_loop
from taucompare.characterize.bisection import Search, Terms, lockstep
from taucompare.motis.example import read_example

RESOLUTION = 1e-19                  # s, every search, as metastability.resolution_s of the study
KEEPING    = 0.0                    # s, first bracket of the balance searches
CAPTURING  = 200e-12
REACH      = 20e-12                 # s, outer end of a band-edge search beyond the balance bracket
DISTANCES  = (1e-12, 1e-14, 1e-16)  # s from balance of the sides checked at eps = 0
EPS_V      = (3e-4, 1e-3, 1e-4)     # out of order, so that no check leans on the order given
LARGE_EPS  = 1e-3                   # V, with h = 1 ps
SHIFT      = 1e6                    # resolutions of the band's width and the search's shift at LARGE_EPS
INSIDE     = (0.9, 0.5, 0.1, 1e-3)  # shares of an edge's distance from balance, inside the band
PAST       = 1.1                    # share just past the edge
LINEAR_S   = 600e-12                # s after closing, about ten time constants of the loop
STRADDLE   = 1e-16                  # s each side of balance for the pair's zero
LINEAR_V   = 0.1                    # V, largest pair voltage taken as linear

BALANCE_TERMS = Terms(passing="capturing", failing="keeping", passed="captured", failed="kept")
EDGE_TERMS    = Terms(passing="outer", failing="inner", passed="resolved as at eps 0", failed="not as at eps 0")


@functools.cache
def example():
    return read_example()


@functools.cache
def ending(offset, eps):
    return Ending.of(run_loop(example(), offset, eps), example().supply)


def level_verdict(offset, eps):
    """Captured when the pair ends beyond half the supply toward the new value,
    as the study classes a balance point, so that a frozen pair counts as kept."""
    found = ending(offset, eps)
    return found.captured, f"pair at {found.pair:+.4g} V"


# ---- Searches --------------------------------------------------------------

@functools.cache
def balances():
    """{eps: Search} of the balance searched at eps = 0 and at each EPS_V, in
    lockstep, each point classed by level."""
    searches = {eps: Search(f"balance at eps {eps:g} V", CAPTURING, KEEPING, RESOLUTION, terms=BALANCE_TERMS)
                for eps in (0.0, *EPS_V)}
    by_name = {search.name: eps for eps, search in searches.items()}

    def evaluate(requests):
        return [level_verdict(offset, by_name[search.name]) for search, offset in requests]

    lockstep(searches.values(), evaluate, 0)
    return searches


def balance():
    """The capturing end of the search at eps = 0."""
    return balances()[0.0].passing


@functools.cache
def band_edges():
    """{(eps, capturing): Search} of each edge of the frozen band. A search runs
    from the balance bracket at eps = 0, where the loop freezes, out to REACH
    beyond it, and classes a point by whether its pair ends as at eps = 0."""
    bracket = balances()[0.0]
    searches = {}
    for eps in EPS_V:
        searches[eps, True] = Search(f"upper edge at eps {eps:g} V", bracket.passing + REACH, bracket.passing,
                                     RESOLUTION, terms=EDGE_TERMS)
        searches[eps, False] = Search(f"lower edge at eps {eps:g} V", bracket.failing - REACH, bracket.failing,
                                      RESOLUTION, terms=EDGE_TERMS)
    by_name = {search.name: key for key, search in searches.items()}

    def evaluate(requests):
        verdicts = []
        for search, offset in requests:
            eps, capturing = by_name[search.name]
            found = ending(offset, eps)
            verdicts.append((found.resolved_as(capturing), f"pair at {found.pair:+.4g} V"))
        return verdicts

    lockstep(searches.values(), evaluate, 0)
    return searches


def edge_distance(eps, capturing):
    """Distance from balance to the nearest offset on one side that resolves as at eps = 0."""
    return abs(band_edges()[eps, capturing].passing - balance())


def band_width(eps):
    return edge_distance(eps, True) + edge_distance(eps, False)


# ---- Balance at eps = 0 ----------------------------------------------------

def pair_at(run, time):
    step = round(time / example().h)
    return run.waves[STORE][step] - run.waves[STORE_N][step]


def pair_zero():
    """Offset at which the pair's voltage LINEAR_S after closing crosses zero,
    interpolated between two offsets that straddle balance. By then the common
    mode has died away while the pair still grows linearly, so the zero is the
    balance without a search. A finer step or ITA moves the balance by more
    than the band at LARGE_EPS, so this estimate keeps the method and step."""
    low, high = balance() - STRADDLE, balance() + STRADDLE
    below = pair_at(run_loop(example(), low, 0.0), CLOSE + LINEAR_S)
    above = pair_at(run_loop(example(), high, 0.0), CLOSE + LINEAR_S)
    assert below > 0 > above
    assert max(below, -above) < LINEAR_V
    return low + (high - low) * below / (below - above)


def test_each_side_resolves_on_its_own_side_without_skipping():
    center = balance()
    print()
    print(f"balance at eps 0: {center * 1e12:.9f} ps")
    for distance in DISTANCES:
        kept, captured = ending(center - distance, 0.0), ending(center + distance, 0.0)
        print(f"{distance:8.0e} s from balance: pair {kept.pair:+.4f} V below, {captured.pair:+.4f} V above")
        assert kept.kept, distance
        assert captured.captured, distance


def test_search_without_skipping_ends_on_the_pair_zero():
    zero = pair_zero()
    print()
    print(f"search {balance() * 1e12:.9f} ps, pair zero {zero * 1e12:.9f} ps, "
          f"apart {abs(balance() - zero):.3g} s")
    assert abs(balance() - zero) <= RESOLUTION


# ---- Frozen band -----------------------------------------------------------

def test_loop_sleeps_inside_the_band_at_a_large_eps():
    run = run_loop(example(), balance() + STRADDLE, LARGE_EPS)
    middle = len(run.times) // 2
    found = Ending.of(run, example().supply)
    print()
    print(f"eps {LARGE_EPS:g} V, {STRADDLE:g} s above balance: pair {found.pair:+.4g} V, "
          f"updates {run.updates[STORE]} and {run.updates[STORE_N]} of {len(run.times) - 1} steps")
    assert found.unresolved
    assert run.waves[STORE][middle] == run.waves[STORE][-1]
    assert run.waves[STORE_N][middle] == run.waves[STORE_N][-1]


@pytest.mark.parametrize("eps", EPS_V)
def test_band_around_balance_does_not_resolve_as_without_skipping(eps):
    center = balance()
    print()
    for capturing in (True, False):
        sign = 1 if capturing else -1
        distance = edge_distance(eps, capturing)
        inside = [ending(center + sign * share * distance, eps) for share in INSIDE]
        past = ending(center + sign * PAST * distance, eps)
        print(f"eps {eps:g} V, {'upper' if capturing else 'lower'} edge {distance:.4g} s, "
              f"pairs inside " + " ".join(f"{found.pair:+.3f}" for found in inside) + f" V, past {past.pair:+.3f} V")
        assert not any(found.resolved_as(capturing) for found in inside)
        assert past.resolved_as(capturing)
    if eps == LARGE_EPS:
        assert band_width(eps) >= SHIFT * RESOLUTION


@pytest.mark.parametrize("eps", EPS_V)
def test_search_with_skipping_ends_on_the_band_edge(eps):
    ended = balances()[eps].passing
    upper = band_edges()[eps, True].passing
    print()
    print(f"eps {eps:g} V: search ended {ended - balance():.4g} s from balance, "
          f"{abs(ended - upper):.3g} s from the upper edge")
    assert abs(ended - upper) <= RESOLUTION
    if eps == LARGE_EPS:
        assert ended - balance() >= SHIFT * RESOLUTION


def test_band_shrinks_as_eps_falls():
    print()
    for eps in EPS_V:
        print(f"eps {eps:g} V: band {band_width(eps):.4g} s")
    for larger, smaller in itertools.permutations(EPS_V, 2):
        if larger > smaller:
            assert band_width(larger) > band_width(smaller), (larger, smaller)


def test_no_band_without_skipping():
    # The two ends of the final bracket lie within the resolution of balance
    # and still resolve, each on its own side
    bracket = balances()[0.0]
    assert bracket.passing - bracket.failing <= RESOLUTION
    assert ending(bracket.passing, 0.0).captured
    assert ending(bracket.failing, 0.0).kept


# ---- Ending ----------------------------------------------------------------

@pytest.mark.parametrize("pair, captured, kept", [
    (-0.9 - 1e-9, True,  False),
    (-0.9 + 1e-9, False, False),
    ( 0.9 - 1e-9, False, False),
    ( 0.9 + 1e-9, False, True),
])
def test_ending_is_resolved_only_past_half_the_supply(pair, captured, kept):
    found = Ending(pair, 1.8)
    assert (found.captured, found.kept, found.unresolved) == (captured, kept, not (captured or kept))
    assert found.resolved_as(True) == captured
    assert found.resolved_as(False) == kept
