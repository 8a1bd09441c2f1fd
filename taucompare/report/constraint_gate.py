# ----------------------------------------------------------------------------
# constraint_gate.py  Setup and hold at unseen slew pairs
# ----------------------------------------------------------------------------

import pandas as pd

from .. import flow
from ..characterize import constraint
from ..lookup import TableError, bilinear, read_tables

BOUND_PS   = 3.0     # architecture, Table 6
PICOSECOND = 1e-12


def within(error_ps):
    """Whether a table lies within the bound of the direct search, on either side."""
    return abs(error_ps) <= BOUND_PS


def finished_arcs(cells, study, results):
    """{Arc: seconds} of the grid values in a results table, for the given cells."""
    arcs = {(arc.cell.name, arc.timing_type, arc.figure, arc.data_slew, arc.clock_slew): arc
            for cell in cells for arc in constraint.arcs(cell, study)}
    found = {}
    for _, row in results.iterrows():
        key = (row["cell"], row["timing_type"], row["figure"], row["index_1"], row["index_2"])
        if key in arcs:
            found[arcs[key]] = row["value"]
    missing = [arc.name for arc in arcs.values() if arc not in found]
    if missing:
        raise constraint.CharacterizationError(f"the results hold no value of {missing[0]}")
    return found


def _tables(library, unseen):
    """{arc: (index_1, index_2, values)} of the written table of each unseen arc."""
    try:
        tables = read_tables(library)
    except TableError as error:
        raise constraint.CharacterizationError(str(error)) from None
    found = {}
    for arc in unseen:
        key = (arc.cell.name, arc.cell.data, arc.cell.clock, arc.timing_type, arc.figure)
        if key not in tables:
            raise constraint.CharacterizationError(f"{library} has no {arc.timing_type} {arc.figure} table "
                                                   f"of {arc.cell.name} {arc.cell.data}")
        found[arc] = tables[key]
    return found


def measure(cells, study, header, simulator, results, library):
    """One row for each arc at each unseen pair: the direct search against the written table."""
    unseen = [arc for cell in cells for arc in constraint.arcs(cell, study, study.unseen)]
    tables = _tables(library, unseen)

    # Direct searches, seeded from the grid
    grid = {arc: value * header.seconds for arc, value in finished_arcs(cells, study, results).items()}
    delays = constraint.relaxed(unseen, study, header, simulator)
    direct = constraint.search(unseen, grid, study, header, simulator, delays)

    rows = []
    for arc in unseen:
        index_1, index_2, values = tables[arc]
        try:
            table = bilinear(index_1, index_2, values, arc.data_slew, arc.clock_slew) * header.seconds
        except TableError as error:
            raise constraint.CharacterizationError(f"{library}: {arc.timing_type} {arc.figure} table of "
                                                   f"{arc.cell.name} {arc.cell.data}: {error}") from None
        error = (table - direct[arc]) / PICOSECOND
        rows.append({"cell": arc.cell.name, "timing_type": arc.timing_type, "figure": arc.figure,
                     "data_slew": arc.data_slew, "clock_slew": arc.clock_slew,
                     "direct_ps": direct[arc] / PICOSECOND, "table_ps": table / PICOSECOND,
                     "error_ps": error, "within": within(error)})
    return pd.DataFrame(rows)


def render(errors):
    """Lines of an aligned table of the gate's rows."""
    lines = [f"{'cell':<16} {'timing type':<14} {'figure':<16} {'data slew':>10} {'clock slew':>11} "
             f"{'direct ps':>10} {'table ps':>9} {'error ps':>9}  verdict"]
    for _, row in errors.iterrows():
        lines.append(f"{row['cell']:<16} {row['timing_type']:<14} {row['figure']:<16} {row['data_slew']:>10.4g} "
                     f"{row['clock_slew']:>11.4g} {row['direct_ps']:>10.2f} {row['table_ps']:>9.2f} "
                     f"{row['error_ps']:>+9.2f}  {'within' if row['within'] else 'MISSED'}")
    return lines


def run(setup, cellset, simulator, library, command):
    """The gate's rows for a cell set, its library written afresh to `library` from the results."""
    results, built, _ = flow.characterize(setup, cellset, simulator)
    flow.write_library(setup, cellset, results, built, command, path=library)
    return measure(built, setup.study, setup.header, simulator, results, library)
