"""benches/sweep.py: the code tables that drive the sweep and the check that each reading falls
on a timestep."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import sweep  # noqa: E402


def level_at(points, x):
    xs, ys = zip(*points)
    return float(np.interp(x, xs, ys))


@pytest.mark.parametrize("k", range(8))
def test_tables_ascend_and_hold_the_code(k):
    for pts in (sweep.gate_table(k, False), sweep.gate_table(k, True), sweep.d_table(k)):
        xs = [x for x, _ in pts]
        assert all(b > a for a, b in zip(xs, xs[1:]))
        assert xs[0] == 0 and xs[-1] == 255
    for c in (0, 1, 126, 127, 128, 129, 254, 255):
        bit = (c >> k) & 1
        assert level_at(sweep.gate_table(k, True), c) == bit       # SWB high: dump switch off
        assert level_at(sweep.gate_table(k, False), c) == 1 - bit  # SW low: output switch on
        assert level_at(sweep.d_table(k), c) == bit


def test_both_switches_on_mid_step():
    # bit 7 turns on between 127 and 128, off never; bit 0 turns off between 1 and 2
    for k, c in ((7, 127), (0, 1)):
        mid = c + sweep.EDGE[1]
        assert level_at(sweep.gate_table(k, False), mid) == 0
        assert level_at(sweep.gate_table(k, True), mid) == 0
    # the gates have settled by the end of the first tenth of the code
    assert level_at(sweep.gate_table(7, True), 127 + sweep.EDGE[2]) == 1
    assert level_at(sweep.gate_table(7, False), 127 + sweep.EDGE[2]) == 0


def test_nearest_gap_known_answer():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert sweep.nearest_gap(t, np.array([1.0, 2.5])) == pytest.approx(0.5)
    assert sweep.nearest_gap(t, np.array([2.5, 1.0])) == pytest.approx(0.5)
    assert sweep.nearest_gap(t, np.array([0.2, 2.0])) == pytest.approx(0.2)
    assert sweep.nearest_gap(t, np.array([0.0, 3.0])) == 0.0
