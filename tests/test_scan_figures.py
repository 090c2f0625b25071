import os
import sys

import numpy as np
import pytest

from tools import measure as m

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import fs_scan  # noqa: E402


def test_worst_magnitude_keeps_sign_both_orders():
    assert m.worst_magnitude([0.3, -1.2, 1.1]) == (1, -1.2)
    assert m.worst_magnitude([1.1, -1.2, 0.3]) == (1, -1.2)
    assert m.worst_magnitude([-0.4, 1.3, -1.2]) == (1, 1.3)
    assert m.worst_magnitude([-1.2, 1.3, -0.4]) == (1, 1.3)
    assert m.worst_magnitude([0.5]) == (0, 0.5)


@pytest.mark.parametrize("bad", [[], [0.1, np.nan], [[0.1, 0.2]], ["x"], None])
def test_worst_magnitude_garbled_fails(bad):
    with pytest.raises(ValueError):
        m.worst_magnitude(bad)


def test_geometric_steps():
    p = m.geometric_steps(0.85, 1.15, 0.0049)
    assert p[0] == pytest.approx(0.85) and p[-1] == pytest.approx(1.15)
    r = p[1:] / p[:-1] - 1
    assert np.all(r <= 0.0049) and np.ptp(r) < 1e-12
    assert len(p) == 63  # 62 steps of 0.4887%; 61 would need 0.4967%
    assert len(m.geometric_steps(1.0, 1.0201, 0.01)) == 3  # 1.01^2 = 1.0201: two steps
    for args in ((1.15, 0.85, 0.0049), (0.0, 1.0, 0.01), (0.85, 1.15, 0.0), (0.85, 1.15, "x")):
        with pytest.raises(ValueError):
            m.geometric_steps(*args)


def test_scan_parts_cover_the_range_once():
    parts = [fs_scan.points(p) for p in range(fs_scan.PARTS)]
    together = sorted(x for part in parts for x in part)
    assert len(together) == 63 and len(set(together)) == 63
    assert together[0] == pytest.approx(0.85) and together[-1] == pytest.approx(1.15)
    assert max(b / a - 1 for a, b in zip(together, together[1:])) <= fs_scan.MAX_STEP
    assert all(isinstance(x, float) for x in parts[0])  # ngspice reads plain numbers only
    for bad in (-1, 3, "0", None):
        with pytest.raises(ValueError):
            fs_scan.points(bad)


def test_unit_margins_known_answer_and_order():
    # VDD 1.62, source drain 1.25 (Vsd 0.37), common 1.165 (cascode Vsd 0.085), out 1.155
    src, cas, cn = m.unit_margins(1.62, 1.25, 1.165, 1.155, 0.19, 0.129)
    assert src == pytest.approx(0.18) and cas == pytest.approx(-0.044) and cn == pytest.approx(0.01)
    # the two Vdsat swapped move the margins the other way
    src2, cas2, _ = m.unit_margins(1.62, 1.25, 1.165, 1.155, 0.129, 0.19)
    assert src2 == pytest.approx(0.241) and cas2 == pytest.approx(-0.105)
    for bad in ((1.62, 1.7, 1.1, 1.0, 0.2, 0.1), (1.62, 1.2, 1.3, 1.0, 0.2, 0.1),
                (1.62, 1.2, 1.1, 1.0, 0.0, 0.1), (1.62, 1.2, 1.1, 1.0, 0.2, float("nan")),
                (1.62, 1.2, 1.1, 1.0, 0.2, "x")):
        with pytest.raises(ValueError):
            m.unit_margins(*bad)
