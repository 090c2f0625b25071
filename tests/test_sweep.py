"""benches/sweep.py: the code tables that drive the sweep, the reading times, the check that each
reading falls on a timestep, and the check against operating points."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import sweep  # noqa: E402

LAST = len(sweep.ORDER) - 1   # the step back to code 0


def level_at(points, x):
    xs, ys = zip(*points)
    return float(np.interp(x, xs, ys))


def test_order_is_every_code_then_zero():
    assert sweep.ORDER[:256] == list(range(256))
    assert sweep.ORDER[LAST] == 0 and LAST == 256


@pytest.mark.parametrize("k", range(8))
def test_tables_ascend_and_hold_the_code(k):
    for pts in (sweep.gate_table(k, False), sweep.gate_table(k, True), sweep.d_table(k)):
        xs = [x for x, _ in pts]
        assert all(b > a for a, b in zip(xs, xs[1:]))
        assert xs[0] == 0 and xs[-1] == LAST
    for i in (0, 1, 126, 127, 128, 129, 254, 255, LAST):
        bit = (sweep.ORDER[i] >> k) & 1
        assert level_at(sweep.gate_table(k, True), i) == bit       # SWB high: dump switch off
        assert level_at(sweep.gate_table(k, False), i) == 1 - bit  # SW low: output switch on
        assert level_at(sweep.d_table(k), i) == bit


def test_both_switches_on_mid_step():
    # bit 7 turns on between 127 and 128, off never; bit 0 turns off between 1 and 2
    for k, c in ((7, 127), (0, 1)):
        mid = c + sweep.EDGE[1]
        assert level_at(sweep.gate_table(k, False), mid) == 0
        assert level_at(sweep.gate_table(k, True), mid) == 0
    # the gates have settled by the end of the first tenth of the code
    assert level_at(sweep.gate_table(7, True), 127 + sweep.EDGE[2]) == 1
    assert level_at(sweep.gate_table(7, False), 127 + sweep.EDGE[2]) == 0


@pytest.mark.parametrize("k", range(8))
def test_step_back_to_zero_turns_every_bit_off_dump_first(k):
    # 255 -> 0: SWB falls (dump on) over +0.02..+0.06, then SW rises over +0.06..+0.10
    sw, swb = sweep.gate_table(k, False), sweep.gate_table(k, True)
    e1, e2, e3 = sweep.EDGE
    assert level_at(swb, 255 + e1) == 1 and level_at(swb, 255 + e2) == 0
    assert level_at(sw, 255 + e2) == 0 and level_at(sw, 255 + e3) == 1
    # the drivers' D moves 1 -> 0 over D_EDGE of the same step
    assert level_at(sweep.d_table(k), 255 + sweep.D_EDGE[0]) == 1
    assert level_at(sweep.d_table(k), 255 + sweep.D_EDGE[1]) == 0


def test_read_times_known_answer():
    h = sweep.HOLD
    gates, drivers = sweep.read_times(False), sweep.read_times(True)
    assert len(gates) == len(drivers) == LAST + 1
    assert gates[0] == 0 and gates[128] == pytest.approx(128 * h) and gates[-1] == pytest.approx(256 * h)
    assert drivers[0] == pytest.approx(h) and drivers[-1] == pytest.approx(257 * h)


def test_nearest_gap_known_answer():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert sweep.nearest_gap(t, np.array([1.0, 2.5])) == pytest.approx(0.5)
    assert sweep.nearest_gap(t, np.array([2.5, 1.0])) == pytest.approx(0.5)
    assert sweep.nearest_gap(t, np.array([0.2, 2.0])) == pytest.approx(0.2)
    assert sweep.nearest_gap(t, np.array([0.0, 3.0])) == 0.0


def readings_and_ops():
    v = np.linspace(0.0, 0.996, 256)
    readings = np.concatenate([v, [v[0]]])
    return readings, v[0], {127: v[127], 128: v[128], 255: v[255]}


def test_static_check_known_answer():
    readings, t0, ops = readings_and_ops()
    assert sweep.static_check(readings, t0, ops) == 0
    readings[128] += 3e-6
    readings[255] -= 1e-6
    assert sweep.static_check(readings, t0, ops) == pytest.approx(3e-6, rel=1e-6)
    readings[128] -= 3e-6          # the worst in the other order
    readings[127] -= 2e-6
    readings[255] -= 4e-6
    assert sweep.static_check(readings, t0, ops) == pytest.approx(5e-6, rel=1e-6)


def test_static_check_reads_code_zero_after_the_step_back():
    readings, t0, ops = readings_and_ops()
    readings[0] += 9e-6            # the first position is not what code 0 is checked on
    assert sweep.static_check(readings, t0, ops) == 0
    readings[LAST] -= 2e-6
    assert sweep.static_check(readings, t0, ops) == pytest.approx(2e-6, rel=1e-6)
    assert sweep.static_check(readings, t0 + 7e-6, ops) == pytest.approx(9e-6, rel=1e-6)


def test_static_check_fails_on_missing_or_garbled_input():
    readings, t0, ops = readings_and_ops()
    with pytest.raises(ValueError):
        sweep.static_check(readings[:256], t0, ops)
    with pytest.raises(ValueError):
        sweep.static_check(readings, t0, {127: ops[127], 255: ops[255]})
    readings[127] = np.nan
    with pytest.raises(ValueError):
        sweep.static_check(readings, t0, ops)
