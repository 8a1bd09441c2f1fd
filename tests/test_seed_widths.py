# ----------------------------------------------------------------------------
# test_seed_widths.py  Seed brackets from measured prediction errors
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import NOKIT, ROOT
from taucompare.characterize.common import CharacterizationError
from taucompare.characterize.constraint import subgrid
from taucompare.config import read_seed_widths
from taucompare.lookup import TableError
from taucompare.report import seed_widths

SAMPLE = ROOT / "lib" / "sample" / "taucompare_tt_1p20V_25C.lib"


# ---- Predictions -----------------------------------------------------------

# A 3 by 3 table whose corners all differ. Wave 1 adds the middle row and
# column, each predicted from the corners alone.
INDEX_1 = (0.0, 1.0, 3.0)
INDEX_2 = (0.0, 2.0, 4.0)
VALUES  = ((10.0, 14.0, 20.0),
           (13.0, 18.0, 27.0),
           (30.0, 41.0, 50.0))


def test_predictions_of_wave_one_by_hand():
    found = seed_widths.predictions(INDEX_1, INDEX_2, VALUES, subgrid)
    assert sorted(found) == [1]
    pairs = dict(((row, column), pair) for (row, column), pair in zip(
        [(0, 1), (1, 0), (1, 1), (1, 2), (2, 1)], found[1]))

    # Along index_2 at the ends of index_1, halfway: (10 + 20) / 2 and (30 + 50) / 2
    assert pairs[(0, 1)] == (14.0, pytest.approx(15.0))
    assert pairs[(2, 1)] == (41.0, pytest.approx(40.0))

    # Along index_1 a third of the way: 10 + (30 - 10) / 3 and 20 + (50 - 20) / 3
    assert pairs[(1, 0)] == (13.0, pytest.approx(10 + 20 / 3))
    assert pairs[(1, 2)] == (27.0, pytest.approx(30.0))

    # The middle: a third in index_1 and half in index_2 of all four corners
    middle = (2 / 3) * 0.5 * 10 + (2 / 3) * 0.5 * 20 + (1 / 3) * 0.5 * 30 + (1 / 3) * 0.5 * 50
    assert pairs[(1, 1)] == (18.0, pytest.approx(middle))


# ---- Cost of a bracket -----------------------------------------------------

# A value inside a bracket a little under 0.1 ps times 2^n takes its two ends
# and n midpoints, since a bracket of exactly 2^n resolutions ends a hair wide
# in floating point. A value outside takes a widening, one more point and a
# bracket three times as wide.
@pytest.mark.parametrize("value, half, expected", [
    (50.03, 0.39, 2 + 3),
    (49.71, 0.39, 2 + 3),
    (50.03, 3.19, 2 + 6),
    (51.00, 0.39, 2 + 1 + 4),
    (48.50, 0.39, 2 + 1 + 4),
    (50.03, 0.40, 2 + 4),
])
def test_points_of_a_bracket(value, half, expected):
    assert seed_widths.points(value, 50.0, half, 0.1, 6) == expected


def test_points_of_a_search_that_cannot_reach_are_infinite():
    assert seed_widths.points(75.0, 25.0, 0.1, 0.1, 6) == math.inf
    assert seed_widths.points(75.0, 25.0, 0.1, 0.1, 9) < math.inf


def test_choose_takes_the_cheapest_bracket():
    exact = [(50.0 + k * 0.01, 50.0) for k in range(1, 5)]
    half, mean, fixed = seed_widths.choose(exact, 0.1, 6, 10.0)
    costs = [(np.mean([seed_widths.points(value, predicted, round(0.1 * 2 ** (step / 4) / 2, 3), 0.1, 6)
                       for value, predicted in exact]), round(0.1 * 2 ** (step / 4) / 2, 3))
             for step in seed_widths.STEPS]
    least = min(cost for cost, _ in costs)
    assert (mean, half) == (least, next(width for cost, width in costs if cost == least))
    assert fixed > mean

    # The order of the pairs changes nothing, and the chosen bracket beats the fixed one
    spread = [(50.0 + error, 50.0) for error in (-30.0, -10.0, 12.0, 28.0)]
    assert seed_widths.choose(spread, 0.1, 6, 10.0) == seed_widths.choose(spread[::-1], 0.1, 6, 10.0)
    half, mean, fixed = seed_widths.choose(spread, 0.1, 6, 10.0)
    assert mean <= fixed and half in [round(0.1 * 2 ** (step / 4) / 2, 3) for step in seed_widths.STEPS]


def test_choose_without_pairs_fails():
    with pytest.raises(CharacterizationError, match="no pair"):
        seed_widths.choose([], 0.1, 6, 10.0)


def test_choose_fails_where_no_bracket_reaches():
    with pytest.raises(CharacterizationError, match="no seed bracket"):
        seed_widths.choose([(1e6, 0.0)], 0.1, 0, 10.0)


# ---- Tables ----------------------------------------------------------------

def test_sample_waves_and_written_file(study, tmp_path):
    waves = seed_widths.measure(SAMPLE, study, subgrid)
    assert [wave.level for wave in waves] == [1, 2, 3, 4]
    assert sum(len(wave.errors_ps) for wave in waves) == 8 * (10 * 9 - 4)
    for wave in waves:
        assert wave.points <= wave.fixed and wave.half_ps > study.resolution_ps / 2
    path = tmp_path / "seed_widths.toml"
    path.write_text(seed_widths.text(waves, ["made by the test"]))
    assert read_seed_widths(path) == tuple(wave.half_ps for wave in waves)
    assert path.read_text().startswith(seed_widths.BANNER + "\n# seed_widths.toml  ")


def test_library_without_constraint_tables_fails(study):
    with pytest.raises(CharacterizationError, match="no setup or hold table"):
        seed_widths.measure(NOKIT, study, subgrid)


def test_missing_library_fails(study, tmp_path):
    with pytest.raises(TableError, match="missing Liberty file"):
        seed_widths.measure(tmp_path / "none.lib", study, subgrid)


def test_committed_widths_come_from_the_committed_tables(study):
    waves = seed_widths.measure(ROOT / "lib" / "all" / "taucompare_tt_1p20V_25C.lib", study, subgrid)
    assert study.seed_widths == tuple(wave.half_ps for wave in waves)
    assert np.all(np.diff([np.median(wave.errors_ps) for wave in waves]) < 0)
