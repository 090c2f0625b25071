import numpy as np
import pytest

from tools import measure as m

L = m.LSB_V
CODES = np.arange(256)


def ramp_with_step(j, step):
    """256 codes in LSB, step j..j+1 of `step` LSB, the others sharing the rest of 255."""
    d = np.full(255, (255 - step) / 254)
    d[j] = step
    return np.concatenate([[0.0], np.cumsum(d)]) * L


# --- dnl_inl ---
def test_dnl_inl_ideal():
    dnl, inl, _, _ = m.dnl_inl(0.1 + CODES * L)
    assert dnl == pytest.approx(0, abs=1e-9) and inl == pytest.approx(0, abs=1e-9)


def test_dnl_wide_step_and_missing_code():
    dnl, _, d, _ = m.dnl_inl(ramp_with_step(100, 1.5))
    assert dnl == pytest.approx(0.5, abs=1e-9)
    assert d[100] == pytest.approx(+0.5, abs=1e-9) and np.argmax(np.abs(d)) == 100
    dnl, _, d, _ = m.dnl_inl(ramp_with_step(40, 0.0))
    assert dnl == pytest.approx(1.0, abs=1e-9) and d[40] == pytest.approx(-1.0, abs=1e-9)


def test_inl_bow():
    bow = 0.5 * CODES * (255 - CODES) / (127 * 128)  # peaks at exactly 0.5 LSB at codes 127, 128
    _, inl, _, i = m.dnl_inl((CODES + bow) * L)
    assert inl == pytest.approx(0.5, abs=1e-6) and i[127] > 0
    _, inl, _, i = m.dnl_inl((CODES + 0.5 * np.sin(np.pi * CODES / 255)) * L)
    assert inl == pytest.approx(0.5 * np.sin(np.pi * 127 / 255), abs=1e-9)
    _, inl, _, i = m.dnl_inl((CODES - bow) * L)
    assert inl == pytest.approx(0.5, abs=1e-6) and i[128] < 0


@pytest.mark.parametrize("early, late", [(0.3, 0.7), (0.7, 0.3)])
def test_dnl_inl_worst_either_order(early, late):
    d = np.ones(255)
    d[10], d[11] = 1 + early, 1 - early  # a local error that leaves the line alone
    d[200], d[201] = 1 + late, 1 - late
    v = np.concatenate([[0.0], np.cumsum(d)]) * L
    dnl, inl, _, _ = m.dnl_inl(v)
    assert dnl == pytest.approx(0.7, abs=1e-9) and inl == pytest.approx(0.7, abs=1e-9)


def test_dnl_inl_bad_input():
    v = CODES * L
    for bad in (v[:255], np.where(CODES == 7, np.nan, v), v[::-1], None, "abc", np.zeros(256)):
        with pytest.raises(ValueError):
            m.dnl_inl(bad)


# --- fs_err_pct ---
def test_fs_err_pct():
    assert m.fs_err_pct(1.00609375) == pytest.approx(+1.0, abs=1e-9)
    assert m.fs_err_pct(0.98609375) == pytest.approx(-1.0, abs=1e-9)
    for bad in (np.nan, None, "x", [1.0, 1.0]):
        with pytest.raises(ValueError):
            m.fs_err_pct(bad)


# --- samples_at ---
def test_samples_at():
    t = np.array([0.0, 1.0, 3.0])
    y = np.array([0.0, 2.0, 0.0])
    assert np.allclose(m.samples_at(t, y, [0.5, 2.0, 3.0]), [1.0, 1.0, 0.0])
    for args in ((t, y, [3.1]), (t, y, [-0.1]), (t[::-1], y, [1.0]), (t, y[:2], [1.0]),
                 (t, y, [np.nan]), (t, y, [])):
        with pytest.raises(ValueError):
            m.samples_at(*args)


# --- edges ---
def clock(high=30.0, low=70.0, tr=2.0, n=3, t0=10.0):
    """Piecewise-linear 0..1.8 V clock: rises at t0 + k*(high+low), high time `high`."""
    t, y = [0.0], [0.0]
    for k in range(n):
        s = t0 + k * (high + low)
        t += [s, s + tr, s + high, s + high + tr]
        y += [0.0, 1.8, 1.8, 0.0]
    t.append(t[-1] + low)
    y.append(0.0)
    return np.array(t), np.array(y)


def test_edges_unequal_high_low():
    t, y = clock()
    assert np.allclose(m.rising_edges(t, y, 0.9), [11.0, 111.0, 211.0])
    assert np.allclose(m.falling_edges(t, y, 0.9), [41.0, 141.0, 241.0])
    tf = np.linspace(0, t[-1], 20001)  # densely sampled, level off the middle
    assert np.allclose(m.rising_edges(tf, np.interp(tf, t, y), 0.45), [10.5, 110.5, 210.5])
    assert np.allclose(m.falling_edges(tf, np.interp(tf, t, y), 0.45), [41.5, 141.5, 241.5])


def test_edges_bad_input():
    t, y = clock()
    for f in (m.rising_edges, m.falling_edges):
        for args in ((t, y, 2.0), (t, y, np.nan), (t[:-1], y, 0.9), (t[::-1], y, 0.9)):
            with pytest.raises(ValueError):
                f(*args)


# --- droop_lsb ---
def test_droop_lsb():
    t = np.linspace(0, 300e-9, 301)
    ramp = 0.5 + 1e-3 * np.clip((t - 50e-9) / 200e-9, 0, 1)
    assert m.droop_lsb(t, ramp, 50e-9, 250e-9) == pytest.approx(0.256, abs=1e-9)
    drift = 0.5 - 1e-3 * t / 300e-9
    assert m.droop_lsb(t, drift, 0.0, 300e-9) == pytest.approx(0.256, abs=1e-9)
    dip = 0.5 - 2e-3 * np.exp(-(((t - 150e-9) / 10e-9) ** 2))  # dips 2 mV and returns
    assert m.droop_lsb(t, dip, 50e-9, 250e-9) == pytest.approx(0.512, abs=1e-6)
    assert m.droop_lsb(t, ramp, 50.5e-9, 100e-9) == pytest.approx(0.06336, abs=1e-9)  # interpolated start, 49.5 ns of 200


def test_droop_bad_window():
    t = np.linspace(0, 300e-9, 301)
    v = np.full_like(t, 0.5)
    for a, b in ((-1e-9, 100e-9), (100e-9, 301e-9), (200e-9, 100e-9), (np.nan, 100e-9)):
        with pytest.raises(ValueError):
            m.droop_lsb(t, v, a, b)


# --- track_err_lsb ---
def test_track_err_lsb():
    codes = np.array([0, 255, 17, 128, 200, 0, 255])
    held = 0.002 + codes * L  # the 1.000 V reference line, LSB = 1/256 V
    assert m.track_err_lsb(codes, held) == pytest.approx(0, abs=1e-9)
    for dv in (+2e-3, -2e-3):
        h = held.copy()
        h[3] += dv
        assert m.track_err_lsb(codes, h) == pytest.approx(0.512, abs=1e-3)


@pytest.mark.parametrize("first, second", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_track_err_worst_either_order(first, second):
    codes = np.array([0, 40, 255, 90])
    held = codes * L + np.array([0, first, 0, -second])
    assert m.track_err_lsb(codes, held) == pytest.approx(max(first, second) / L, abs=1e-9)


def test_track_err_bad_input():
    codes = np.array([0, 100, 255])
    held = codes * L
    for c, h in ((codes[1:], held[1:]), (codes[:2], held[:2]), (codes, held[:2]),
                 (codes, np.array([0, np.nan, 1.0])), ([0, 100.5, 255], held),
                 ([0, 100, 256], held), (codes, held[::-1])):
        with pytest.raises(ValueError):
            m.track_err_lsb(c, h)


# --- settle_err_lsb ---
@pytest.mark.parametrize("errs", [(1e-3, -3e-3), (-3e-3, 1e-3)])
def test_settle_err_lsb(errs):
    final = np.array([0.2, 0.9])
    assert m.settle_err_lsb(final + np.array(errs), final) == pytest.approx(0.768, abs=1e-9)


def test_settle_bad_input():
    for h, f in (([0.2, 0.9], [0.2]), ([0.2, np.nan], [0.2, 0.9]), ([], [])):
        with pytest.raises(ValueError):
            m.settle_err_lsb(h, f)


def test_mean_power_known_answer():
    # 100 uA for the first half of the window, 300 uA for the second: 200 uA mean at 1.8 V
    t = np.array([0.0, 1.0, 1.0 + 1e-12, 2.0]) * 1e-6
    i = np.array([100e-6, 100e-6, 300e-6, 300e-6])
    assert m.mean_power_uw(t, i, 1.8, 0.0, 2e-6) == pytest.approx(360.0, rel=1e-5)
    # a window on the second half alone sees only 300 uA
    assert m.mean_power_uw(t, i, 1.8, 1.5e-6, 2e-6) == pytest.approx(540.0, rel=1e-9)
    # a ramp's mean is its midpoint, whichever way it runs
    tr = np.linspace(0, 1e-6, 11)
    assert m.mean_power_uw(tr, np.linspace(0, 2e-4, 11), 1.0, 0, 1e-6) == pytest.approx(100.0)
    assert m.mean_power_uw(tr, np.linspace(2e-4, 0, 11), 1.0, 0, 1e-6) == pytest.approx(100.0)


def test_mean_power_bad_input():
    t = np.linspace(0, 1e-6, 5)
    i = np.full(5, 1e-4)
    for args in ((t, i, 1.8, 0, 2e-6), (t, i, 1.8, 5e-7, 5e-7), (t, i, 0.0, 0, 1e-6),
                 (t, i[:4], 1.8, 0, 1e-6), (t, np.array([1e-4, np.nan, 1e-4, 1e-4, 1e-4]), 1.8, 0, 1e-6)):
        with pytest.raises(ValueError):
            m.mean_power_uw(*args)


# --- pedestals_mv, pedestal_summary ---
def held_steps(falls, levels, steps):
    """VHOLD on a 0.1 ns grid: each level until its fall, then level + step (V) until the next
    level starts 20 ns later."""
    t = np.arange(0, falls[-1] + 30e-9, 0.1e-9)
    v = np.full(t.size, levels[0])
    for f, lv, st in zip(falls, levels, steps):
        v[t >= f - 100e-9] = lv
        v[t >= f + 1e-9] = lv + st
    return t, v


def test_pedestals_known():
    falls = np.array([150e-9, 310e-9, 470e-9])
    t, v = held_steps(falls, [0.0, 0.5, 1.0], [-1e-3, 2e-4, 5e-4])
    pre, p = m.pedestals_mv(t, v, falls, 0.5e-9, 10e-9)
    assert pre == pytest.approx([0.0, 0.5, 1.0], abs=1e-12)
    assert p == pytest.approx([-1.0, 0.2, 0.5], abs=1e-9)


def test_pedestals_read_after_the_chain():
    # a glitch inside the first ns after the fall is not read; a late read would see the next level
    falls = np.array([150e-9, 310e-9])
    t, v = held_steps(falls, [0.2, 0.4], [-3e-4, -3e-4])
    v[(t > falls[0]) & (t < falls[0] + 0.8e-9)] += 0.05
    _, p = m.pedestals_mv(t, v, falls, 0.5e-9, 10e-9)
    assert p == pytest.approx([-0.3, -0.3], abs=1e-9)


def test_pedestals_bad_input():
    falls = np.array([150e-9, 310e-9])
    t, v = held_steps(falls, [0.2, 0.4], [1e-4, 1e-4])
    with pytest.raises(ValueError):
        m.pedestals_mv(t, np.where(t > 200e-9, np.nan, v), falls, 0.5e-9, 10e-9)
    with pytest.raises(ValueError):
        m.pedestals_mv(t, v[:-1], falls, 0.5e-9, 10e-9)
    with pytest.raises(ValueError):
        m.pedestals_mv(t, v, falls[::-1], 0.5e-9, 10e-9)
    with pytest.raises(ValueError):
        m.pedestals_mv(t, v, [150e-9, 155e-9], 0.5e-9, 10e-9)
    with pytest.raises(ValueError):
        m.pedestals_mv(t, v, falls, 0, 10e-9)
    with pytest.raises(ValueError):
        m.pedestals_mv(t, v, falls, 0.5e-9, -1e-9)
    with pytest.raises(ValueError):
        m.pedestals_mv(t, v, [150e-9, t[-1]], 0.5e-9, 10e-9)
    with pytest.raises(ValueError):
        m.pedestals_mv(t, v, [], 0.5e-9, 10e-9)


@pytest.mark.parametrize("peds, worst, code0, peak", [
    ([-0.3, 0.1, 0.6], 0.6, -0.3, 1.0),
    ([-0.6, 0.1, 0.3], 0.6, -0.6, 0.0),
])
def test_pedestal_summary_either_order(peds, worst, code0, peak):
    w, bow, c0, pk = m.pedestal_summary([0.0, 0.5, 1.0], peds)
    assert w == pytest.approx(worst) and c0 == pytest.approx(code0) and pk == pytest.approx(peak)
    assert bow == pytest.approx(0.9)


def test_pedestal_summary_one_sign():
    w, bow, c0, pk = m.pedestal_summary([0.0, 0.5, 1.0], [-0.2, -0.5, -0.4])
    assert (w, c0, pk) == (pytest.approx(0.5), pytest.approx(-0.2), pytest.approx(0.5))
    assert bow == pytest.approx(0.3)


def test_pedestal_summary_bad_input():
    for lv, p in (([0.0, 0.5], [0.1, 0.2, 0.3]), ([0.5, 0.0, 1.0], [0.1, 0.2, 0.3]),
                  ([0.0, 0.5, 1.0], [0.1, np.nan, 0.3]), ([0.0], [0.1]), (None, [0.1, 0.2]),
                  ([0.0, 0.5], "ab")):
        with pytest.raises(ValueError):
            m.pedestal_summary(lv, p)


# --- bit_codes ---
def pins(codes, vdd=1.8, lo=0.01, hi=0.99):
    """Rows of D0..D7 levels for codes, D0 first."""
    return np.array([[(hi if (c >> k) & 1 else lo) * vdd for k in range(8)] for c in codes])


def test_bit_codes_known_answer():
    assert list(m.bit_codes(pins([255, 0, 0xA5]), 1.8)) == [255, 0, 0xA5]
    # D0 is the least significant pin: the same levels read D7 first give 0xD0 for 0x0B
    assert list(m.bit_codes(pins([0x0B])[:, ::-1], 1.8)) == [0xD0]
    # 91% and 9% of vdd count; judged against the vdd given (1.62 V levels read at 1.8 V fail)
    assert list(m.bit_codes(pins([0x0F], 1.62, 0.09, 0.91), 1.62)) == [0x0F]
    with pytest.raises(ValueError):
        m.bit_codes(pins([0x0F], 1.62, 0.09, 0.91), 1.8)


def test_bit_codes_bad_input():
    good = pins([255, 255])
    half = good.copy()
    half[1, 3] = 0.9  # D3 at half the supply
    for bits, vdd in ((half, 1.8), (good[:, :7], 1.8), (good[0], 1.8), (good[:0], 1.8),
                      (np.where(good > 1, np.nan, good), 1.8), (good, 0.0), (good, None),
                      ("abc", 1.8)):
        with pytest.raises(ValueError):
            m.bit_codes(bits, vdd)


# --- steady_level ---
def test_steady_level_known_answer():
    t = np.linspace(0, 100e-9, 101)
    v = 0.99 + 0.4e-6 * np.sin(2 * np.pi * t / 100e-9)  # +-0.4 uV about 0.99 V
    last, move = m.steady_level(t, v, 1e-6)
    assert last == pytest.approx(0.99, abs=1e-9) and move == pytest.approx(0.4e-6, rel=1e-3)
    with pytest.raises(ValueError):   # the same run against 0.2 uV
        m.steady_level(t, v, 0.2e-6)


@pytest.mark.parametrize("sign", [+1, -1])
def test_steady_level_drift_either_way(sign):
    t = np.linspace(0, 100e-9, 101)
    v = 0.5 + sign * 3e-6 * t / 100e-9   # 3 uV over the run, up or down
    assert m.steady_level(t, v, 5e-6)[1] == pytest.approx(3e-6, rel=1e-9)
    with pytest.raises(ValueError):
        m.steady_level(t, v, 2e-6)


def test_steady_level_bad_input():
    t = np.linspace(0, 100e-9, 11)
    v = np.full_like(t, 0.5)
    for args in ((t, v, 0.0), (t, v, np.nan), (t, v[:-1], 1e-6), (t[::-1], v, 1e-6),
                 (t, np.where(t > 50e-9, np.nan, v), 1e-6), (t[:1], v[:1], 1e-6), (t, v, "x")):
        with pytest.raises(ValueError):
            m.steady_level(*args)
