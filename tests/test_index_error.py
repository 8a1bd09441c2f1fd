# ----------------------------------------------------------------------------
# test_index_error.py  Look-up within the table and worst midpoint
# ----------------------------------------------------------------------------

import numpy as np
import pandas as pd
import pytest

from taucompare.report.index_error import look_up, midpoints, summary

# Corners all differ, and the axes are unevenly spaced
SLEWS  = [0.02, 0.1, 0.5]
LOADS  = [0.001, 0.01, 0.1, 0.3]
VALUES = np.array([[1.0, 2.0, 4.0, 9.0],
                   [3.0, 5.0, 8.0, 17.0],
                   [6.0, 11.0, 19.0, 35.0]])


def by_hand(i, j, u, v):
    return ((1 - u) * (1 - v) * VALUES[i, j] + u * (1 - v) * VALUES[i + 1, j]
            + (1 - u) * v * VALUES[i, j + 1] + u * v * VALUES[i + 1, j + 1])


# The arithmetic of the look-up is tested in test_lookup.py. These tests
# check that slews run down the rows and loads along the columns.

def test_slews_index_rows_and_loads_columns():
    slew, load = 0.3, 0.05
    u, v = (slew - 0.1) / 0.4, (load - 0.01) / 0.09
    assert look_up(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(by_hand(1, 1, u, v))
    assert look_up(SLEWS, LOADS, VALUES, slew, load) != pytest.approx(by_hand(1, 1, v, u))


@pytest.mark.parametrize("i, j", [(0, 0), (0, -1), (-1, 0), (-1, -1)])
def test_table_corners_lie_within(i, j):
    assert look_up(SLEWS, LOADS, VALUES, SLEWS[i], LOADS[j]) == pytest.approx(VALUES[i, j])


@pytest.mark.parametrize("slew, load", [(0.019, 0.05), (0.51, 0.05), (0.3, 0.0009), (0.3, 0.31)],
                         ids=["slew_below", "slew_above", "load_below", "load_above"])
def test_outside_the_table_fails(slew, load):
    with pytest.raises(ValueError, match=f"slew {slew} and load {load} lie outside the table"):
        look_up(SLEWS, LOADS, VALUES, slew, load)


def test_midpoints():
    assert midpoints([0.0, 1.0, 3.0]) == (0.5, 2.0)


def errors(rows):
    return pd.DataFrame([{"cell": "c", "pin": "Q", "related_pin": "CLK", "figure": "cell_rise", "slew": s, "load": 0.01,
                          "ngspice": ns, "table": ns + ps / 1000, "error_pct": 100 * ps / 1000 / ns, "error_ps": ps}
                         for s, ns, ps in rows])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_midpoint_is_picked_in_either_order(order):
    rows = [(0.1, 0.03, 1.5), (0.2, 0.02, -3.0), (0.3, 0.01, 1.0)][::order]
    worst = summary(errors(rows), 5, 2).iloc[0]
    assert worst["slew"] == 0.2
    assert worst["share_of_bound"] == pytest.approx(3.0 / 2.0)
    assert not worst["within"]


def test_bound_is_the_larger_of_percent_and_picoseconds():
    # 5% of 600 ps is 30 ps, which beats 2 ps; 29.9 ps passes and 30.1 ps fails
    assert summary(errors([(0.1, 0.6, 29.9)]), 5, 2).iloc[0]["within"]
    assert not summary(errors([(0.1, 0.6, 30.1)]), 5, 2).iloc[0]["within"]
    # 5% of 20 ps is 1 ps, so the 2 ps floor binds
    assert summary(errors([(0.1, 0.02, -1.99)]), 5, 2).iloc[0]["within"]
    assert not summary(errors([(0.1, 0.02, -2.01)]), 5, 2).iloc[0]["within"]
