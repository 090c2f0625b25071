"""The kick bench's figures: tools/measure.py's kick_err_lsb, window_charges_fc, decision_counts."""
import numpy as np
import pytest

from tools import measure as m

L = m.LSB_V


# --- kick_err_lsb ---
def runs(bump, at=50e-9, width=1e-9):
    """Clock off: a flat 0.5 V on a 1 ns grid; clock on: the same plus `bump` (V) around `at`,
    on its own finer grid."""
    t_off = np.linspace(0, 100e-9, 101)
    t_on = np.linspace(0, 100e-9, 1001)
    v_on = 0.5 + bump * np.exp(-(((t_on - at) / width) ** 2))
    return t_on, v_on, t_off, np.full_like(t_off, 0.5)


def test_kick_err_known_answer():
    t_on, v_on, t_off, v_off = runs(2 * L)  # 2 LSB at 50 ns, read there
    err, i = m.kick_err_lsb(t_on, v_on, t_off, v_off, [10e-9, 50e-9, 90e-9])
    assert err == pytest.approx(2.0, abs=1e-6) and i == 1
    # read 1 ns off the peak: 2 exp(-1) LSB, not 2 (nor 1 or 4)
    err, _ = m.kick_err_lsb(t_on, v_on, t_off, v_off, [51e-9])
    assert err == pytest.approx(2 * np.exp(-1), abs=1e-6)


def test_kick_err_sign_is_a_magnitude():
    t_on, v_on, t_off, v_off = runs(-1.5 * L)
    err, _ = m.kick_err_lsb(t_on, v_on, t_off, v_off, [50e-9, 80e-9])
    assert err == pytest.approx(1.5, abs=1e-6)
    # the runs swapped give the same magnitude
    err, _ = m.kick_err_lsb(t_off, v_off, t_on, v_on, [50e-9, 80e-9])
    assert err == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.3, 0.8), (0.8, 0.3), (-0.8, 0.3), (0.3, -0.8)])
def test_kick_err_worst_either_order(first, second):
    t = np.linspace(0, 100e-9, 1001)
    v_off = np.full_like(t, 0.2)
    v_on = (0.2 + first * L * np.exp(-(((t - 30e-9) / 1e-9) ** 2))
            + second * L * np.exp(-(((t - 70e-9) / 1e-9) ** 2)))
    err, i = m.kick_err_lsb(t, v_on, t, v_off, [30e-9, 70e-9])
    assert err == pytest.approx(0.8, abs=1e-6)
    assert i == (0 if abs(first) > abs(second) else 1)


def test_kick_err_bad_input():
    t_on, v_on, t_off, v_off = runs(L)
    bad = [(t_on, v_on, t_off, v_off, []),                      # no instants
           (t_on, v_on, t_off, v_off, [101e-9]),                # outside the data
           (t_on, v_on, t_off, v_off, [np.nan]),
           (t_on, v_on[:-1], t_off, v_off, [50e-9]),            # lengths differ
           (t_on, np.where(t_on > 60e-9, np.nan, v_on), t_off, v_off, [50e-9]),
           (t_on[::-1], v_on, t_off, v_off, [50e-9]),           # time not increasing
           (t_on, v_on, None, v_off, [50e-9]),
           (t_on, v_on, t_off, "abc", [50e-9])]
    for args in bad:
        with pytest.raises(ValueError):
            m.kick_err_lsb(*args)


# --- window_charges_fc ---
def test_window_charges_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    # +10 uA for 0.5 ns from 1 ns (5 fC), then -10 uA for 0.25 ns from 2 ns (-2.5 fC)
    i = np.where((t >= 1e-9) & (t < 1.5e-9), 10e-6, 0.0) + np.where((t >= 2e-9) & (t < 2.25e-9),
                                                                    -10e-6, 0.0)
    q = m.window_charges_fc(t, i, [0.5e-9, 1.75e-9, 0.5e-9], [1.75e-9, 3e-9, 3e-9])
    assert np.allclose(q, [5.0, -2.5, 2.5], atol=0.02)
    # a window that starts and ends between data points: 1 uA over 0.1234 ns = 0.1234 fC
    q = m.window_charges_fc(t, np.full_like(t, 1e-6), [1.00005e-9], [1.12345e-9])
    assert q[0] == pytest.approx(0.1234, rel=1e-6)


def test_window_charges_bad_input():
    t = np.linspace(0, 10e-9, 101)
    i = np.zeros_like(t)
    for args in ((t, i, [1e-9], [1e-9]), (t, i, [2e-9], [1e-9]), (t, i, [1e-9], [11e-9]),
                 (t, i, [-1e-9], [1e-9]), (t, i, [1e-9, 2e-9], [3e-9]), (t, i, [], []),
                 (t, i[:-1], [1e-9], [2e-9]), (t, np.full_like(t, np.nan), [1e-9], [2e-9]),
                 (t, i, ["a"], [2e-9])):
        with pytest.raises(ValueError):
            m.window_charges_fc(*args)


# --- decision_counts ---
def test_decision_counts():
    out = np.array([1.8, 0.0, 1.8, 0.0, 1.8, 0.9])
    diff = np.array([0.03, -0.02, -0.04, 0.005, 0.002, 0.05])
    # judged from 15 mV: #0 high right, #1 low right, #2 high wrong, #5 undecided (wrong)
    assert m.decision_counts(out, diff, 1.8, 0.015) == (2, 1, 2)
    # the sign swapped: #0 and #1 wrong, #2 right, #5 still undecided
    assert m.decision_counts(out, -diff, 1.8, 0.015) == (2, 1, 3)
    # from 0 V every decision is judged: #3 (low for +5 mV) and #4 (high for +2 mV)
    assert m.decision_counts(out, diff, 1.8, 0.0) == (3, 2, 3)


def test_decision_counts_bad_input():
    out, diff = np.array([1.8, 0.0]), np.array([0.03, -0.03])
    for args in ((out, diff[:1], 1.8, 0.01), (out, diff, 0.0, 0.01), (out, diff, 1.8, -0.01),
                 (np.array([np.nan, 0.0]), diff, 1.8, 0.01), (out, diff, None, 0.01),
                 ([], [], 1.8, 0.01)):
        with pytest.raises(ValueError):
            m.decision_counts(*args)
