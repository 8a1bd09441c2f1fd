# ----------------------------------------------------------------------------
# expected_misses.py  Listed failing cases run as expected misses
# ----------------------------------------------------------------------------

import pytest

from taucompare.pending import gate_of_test


def mark(items, listed):
    """Mark each listed test but a gate as a strict expected miss.

    Only a failed assertion counts as the miss, so a listed test that crashes
    fails the suite, and one that passes fails it too, since its row must go.
    """
    for item in items:
        if item.nodeid in listed and gate_of_test(item.nodeid) is None:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {listed[item.nodeid]}", strict=True,
                                              raises=AssertionError))
