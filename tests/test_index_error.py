# ----------------------------------------------------------------------------
# test_index_error.py  Bilinear look-up and worst midpoint
# ----------------------------------------------------------------------------

import numpy as np
import pandas as pd
import pytest

from taucompare.report.index_error import bilinear, midpoints, summary

# Corners all differ, and the axes are unevenly spaced
SLEWS  = [0.02, 0.1, 0.5]
LOADS  = [0.001, 0.01, 0.1, 0.3]
VALUES = np.array([[1.0, 2.0, 4.0, 9.0],
                   [3.0, 5.0, 8.0, 17.0],
                   [6.0, 11.0, 19.0, 35.0]])


def by_hand(i, j, u, v):
    return ((1 - u) * (1 - v) * VALUES[i, j] + u * (1 - v) * VALUES[i + 1, j]
            + (1 - u) * v * VALUES[i, j + 1] + u * v * VALUES[i + 1, j + 1])


def test_grid_points_are_returned_exactly():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i, j])


def test_off_the_grid_in_both_axes():
    slew, load = 0.04, 0.0055
    u, v = (slew - 0.02) / 0.08, (load - 0.001) / 0.009
    assert bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(by_hand(0, 0, u, v))


def test_in_the_last_interval_of_both_axes():
    slew, load = 0.4, 0.25
    u, v = (slew - 0.1) / 0.4, (load - 0.1) / 0.2
    assert bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(by_hand(1, 2, u, v))


def test_a_swapped_axis_would_be_seen():
    slew, load = 0.3, 0.05
    u, v = (slew - 0.1) / 0.4, (load - 0.01) / 0.09
    assert bilinear(SLEWS, LOADS, VALUES, slew, load) != pytest.approx(by_hand(1, 1, v, u))


def test_outside_the_table_fails():
    with pytest.raises(ValueError):
        bilinear(SLEWS, LOADS, VALUES, 0.6, 0.1)
    with pytest.raises(ValueError):
        bilinear(SLEWS, LOADS, VALUES, 0.1, 0.0005)


def test_midpoints():
    assert midpoints([0.0, 1.0, 3.0]) == (0.5, 2.0)


def errors(rows):
    return pd.DataFrame([{"cell": "c", "pin": "Q", "figure": "cell_rise", "slew": s, "load": 0.01,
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
