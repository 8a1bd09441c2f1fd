# ----------------------------------------------------------------------------
# seed_widths.py  Seed brackets sized from measured prediction errors
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from ..characterize.bisection import Search, SearchError, lockstep
from ..characterize.common import CharacterizationError
from ..lookup import CONSTRAINT_FIGURES, bilinear, read_tables

STEPS = range(4, 57)    # seed brackets of the resolution times 2^(k/4), from 2 to 2^14


@dataclasses.dataclass(frozen=True)
class Wave:
    """The prediction errors of one wave level over the tables, and the seed width chosen for it."""

    level:      int
    errors_ps:  tuple     # |value - prediction| of each pair of the wave, in ps
    half_ps:    float     # half the chosen seed bracket
    points:     float     # mean points a search with that bracket
    fixed:      float     # mean points a search with the fixed seed_ps


# ---- Predictions -----------------------------------------------------------

def predictions(index_1, index_2, values, subgrid):
    """{level: [(value, prediction)]} of one table, each pair predicted by bilinear
    interpolation over the subgrid of the wave before its own."""
    values = np.asarray(values, dtype=float)
    found = {}
    for level in range(1, 64):
        rows, columns = subgrid(len(index_1), level), subgrid(len(index_2), level)
        before_rows, before_columns = subgrid(len(index_1), level - 1), subgrid(len(index_2), level - 1)
        if set(rows) == set(before_rows) and set(columns) == set(before_columns):
            break
        grid = values[np.ix_(before_rows, before_columns)]
        axis_1, axis_2 = [index_1[k] for k in before_rows], [index_2[k] for k in before_columns]
        for row in rows:
            for column in columns:
                if row in before_rows and column in before_columns:
                    continue
                predicted = bilinear(axis_1, axis_2, grid, index_1[row], index_2[column])
                found.setdefault(level, []).append((values[row, column], predicted))
    return found


# ---- Cost of a bracket -----------------------------------------------------

def points(value, predicted, half, resolution, widenings):
    """Points that a search takes from the bracket predicted +- half round a known value,
    larger offsets passing, answered from the value itself; inf where the search
    would fail, as when its widenings do not reach the value."""
    found = Search(name="made", passing=predicted + half, failing=predicted - half, resolution=resolution)

    def evaluate(requests):
        return [(offset >= value, "") for _, offset in requests]

    try:
        lockstep([found], evaluate, widenings)
    except SearchError:
        return math.inf
    return len(found.seen)


def choose(pairs, resolution, widenings, fixed_half):
    """(half width, mean points, mean points with the fixed half width) of the bracket,
    the resolution times a quarter power of two, that costs the fewest points over the pairs."""
    if not pairs:
        raise CharacterizationError("a wave with no pair to measure")
    best = None
    for step in STEPS:
        half = round(resolution * 2 ** (step / 4) / 2, 3)
        mean = float(np.mean([points(value, predicted, half, resolution, widenings) for value, predicted in pairs]))
        if math.isfinite(mean) and (best is None or mean < best[1]):
            best = (half, mean)
    if best is None:
        raise CharacterizationError(f"no seed bracket up to {resolution * 2 ** (STEPS[-1] / 4):g} ps finds every "
                                    f"value of a wave within {widenings} widenings")
    fixed = float(np.mean([points(value, predicted, fixed_half, resolution, widenings) for value, predicted in pairs]))
    return best[0], best[1], fixed


def measure(library, study, subgrid):
    """[Wave] of the constraint tables of a Liberty file, in ps."""
    tables = read_tables(library, CONSTRAINT_FIGURES)
    if not tables:
        raise CharacterizationError(f"{library}: no setup or hold table to measure")
    scale = 1e3    # the tables are in ns
    pairs = {}
    for key, (index_1, index_2, values) in sorted(tables.items()):
        if len(index_2) == 0:
            raise CharacterizationError(f"{library}: the {key[3]} {key[4]} table of {key[0]} has one axis")
        for level, found in predictions(index_1, index_2, np.asarray(values) * scale, subgrid).items():
            pairs.setdefault(level, []).extend(found)
    waves = []
    for level in sorted(pairs):
        chosen = pairs[level]
        if not all(math.isfinite(value) and math.isfinite(predicted) for value, predicted in chosen):
            raise CharacterizationError(f"{library}: a value or prediction of wave {level} is not finite")
        half, mean, fixed = choose(chosen, study.resolution_ps, study.widenings, study.seed_ps / 2)
        waves.append(Wave(level, tuple(abs(value - predicted) for value, predicted in chosen), half, mean, fixed))
    return waves


# ---- Written file ----------------------------------------------------------

BANNER = "# " + "-" * 76


def text(waves, provenance):
    """The generated TOML of the seed widths, its figures in comments."""
    lines = [BANNER, "# seed_widths.toml  Seed brackets of the setup and hold searches", BANNER,
             *(f"# {line}" for line in provenance),
             "# Each later wave of the constraint searches seeds its bracket round the",
             "# bilinear interpolation of the wave before. half_widths_ps gives half of",
             "# that bracket for waves 1, 2 and on, chosen among the resolution times a",
             "# quarter power of two for the fewest points a search over the tables.",
             "#",
             "# wave   pairs   median error   largest error   half width   points   points at seed_ps"]
    for wave in waves:
        lines.append(f"# {wave.level:>4} {len(wave.errors_ps):>7} {np.median(wave.errors_ps):>11.2f} ps "
                     f"{max(wave.errors_ps):>12.2f} ps {wave.half_ps:>9.1f} ps {wave.points:>8.2f} "
                     f"{wave.fixed:>19.2f}")
    values = ", ".join(f"{wave.half_ps:g}" for wave in waves)
    lines += ["", "[seed]", f"half_widths_ps = [{values}]", ""]
    return "\n".join(lines)
