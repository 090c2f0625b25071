"""Figures of the tdac benches, computed from arrays read out of the simulations.

Every function raises ValueError on missing, NaN, too short or garbled input,
so a figure is never computed from a broken run.
"""
import numpy as np

LSB_V = 1.000 / 256  # 3.90625 mV, 1.000 V reference over 256 codes
FS_V = 255 * LSB_V   # ideal held level at code 255


def _array(x, name, n_min=1):
    """x as a 1-D float array of at least n_min finite values."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not numeric") from None
    if a.ndim != 1 or a.size < n_min:
        raise ValueError(f"{name}: need a 1-D array of at least {n_min} values, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: contains NaN or inf")
    return a


def _scalar(x, name):
    a = _array(np.atleast_1d(x), name)
    if a.size != 1:
        raise ValueError(f"{name}: need one value, got {a.size}")
    return float(a[0])


def _waveform(t, y):
    """(t, y) as equal-length arrays with t strictly increasing."""
    t, y = _array(t, "t", 2), _array(y, "y", 2)
    if t.size != y.size:
        raise ValueError(f"t and y differ in length ({t.size} vs {y.size})")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not strictly increasing")
    return t, y


def dnl_inl(v):
    """Endpoint DNL and INL (LSB) of the static DAC voltages v of codes 0..255 in order.

    lsb = (v[255] - v[0]) / 255; dnl[i] = (v[i+1] - v[i]) / lsb - 1 for i in 0..254;
    inl[i] = (v[i] - v[0] - i*lsb) / lsb. Returns (max |dnl|, max |inl|, dnl, inl).
    """
    v = _array(v, "v")
    if v.size != 256:
        raise ValueError(f"v: need 256 codes, got {v.size}")
    if not v[255] > v[0]:
        raise ValueError("v: code 255 is not above code 0")
    lsb = (v[255] - v[0]) / 255
    dnl = np.diff(v) / lsb - 1
    inl = (v - v[0]) / lsb - np.arange(256)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), dnl, inl


def fs_err_pct(v_held_255):
    """Signed full-scale error (%) of the held level at code 255 against 255/256 V, over 1.000 V."""
    return 100 * (_scalar(v_held_255, "v_held_255") - FS_V) / 1.000


def samples_at(t, y, times):
    """y(t) linearly interpolated at each of times (all inside t[0]..t[-1])."""
    t, y = _waveform(t, y)
    times = _array(np.atleast_1d(times), "times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"times outside the data {t[0]:g}..{t[-1]:g}")
    return np.interp(times, t, y)


def _crossings(t, y, level, rising):
    t, y = _waveform(t, y)
    level = _scalar(level, "level")
    above = y > level
    i = np.flatnonzero(above[1:] & ~above[:-1] if rising else above[:-1] & ~above[1:])
    if i.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} edge through {level:g}")
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def rising_edges(t, y, level):
    """Interpolated times where y(t) goes from at-or-below level to above it."""
    return _crossings(t, y, level, rising=True)


def falling_edges(t, y, level):
    """Interpolated times where y(t) goes from above level to at-or-below it."""
    return _crossings(t, y, level, rising=False)


def droop_lsb(t, v, t_start, t_stop):
    """Largest |v(t) - v(t_start)| over t_start..t_stop, in LSB (a magnitude).

    Uses the data points inside the window plus v interpolated at both ends.
    """
    t, v = _waveform(t, v)
    t_start, t_stop = _scalar(t_start, "t_start"), _scalar(t_stop, "t_stop")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:g}..{t_stop:g} not inside the data {t[0]:g}..{t[-1]:g}")
    ends = np.interp([t_start, t_stop], t, v)
    inside = v[(t > t_start) & (t < t_stop)]
    return float(np.max(np.abs(np.concatenate([ends, inside]) - ends[0]))) / LSB_V


def track_err_lsb(codes, held):
    """Worst |held - line(code)| over all updates, in LSB of the endpoint line.

    The line runs through the mean held level of code 0 and of code 255;
    its LSB is (h255 - h0) / 255. codes and held are per update, equal length.
    """
    codes, held = _array(codes, "codes"), _array(held, "held")
    if codes.size != held.size:
        raise ValueError(f"codes and held differ in length ({codes.size} vs {held.size})")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > 255:
        raise ValueError("codes: need integers 0..255")
    if not (np.any(codes == 0) and np.any(codes == 255)):
        raise ValueError("codes: need code 0 and code 255 to set the line")
    h0, h255 = held[codes == 0].mean(), held[codes == 255].mean()
    if not h255 > h0:
        raise ValueError("held: code 255 is not above code 0")
    lsb = (h255 - h0) / 255
    return float(np.max(np.abs(held - (h0 + codes * lsb)))) / lsb


def settle_err_lsb(held, final):
    """Worst |held - final| over paired samples, in LSB_V (a magnitude)."""
    held, final = _array(np.atleast_1d(held), "held"), _array(np.atleast_1d(final), "final")
    if held.size != final.size:
        raise ValueError(f"held and final differ in length ({held.size} vs {final.size})")
    return float(np.max(np.abs(held - final))) / LSB_V


def mean_power_uw(t, i_supply, vdd, t_start, t_stop):
    """Mean power (uW) drawn from a supply of vdd volts over t_start..t_stop: vdd times the
    time average of i_supply (A, positive out of the supply), by the trapezoid rule on the data
    points inside the window and the interpolated ends."""
    t, i = _waveform(t, i_supply)
    vdd = _scalar(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    t0, t1 = _scalar(t_start, "t_start"), _scalar(t_stop, "t_stop")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window {t0}..{t1} is not inside the data {t[0]}..{t[-1]}")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    iw = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    return float(vdd * np.sum((iw[1:] + iw[:-1]) * np.diff(tw)) / 2 / (t1 - t0) * 1e6)


def worst_magnitude(values):
    """(index, value) of the entry of largest magnitude, sign kept; the first on a tie."""
    v = _array(values, "values")
    i = int(np.argmax(np.abs(v)))
    return i, float(v[i])


def geometric_steps(lo, hi, max_step):
    """Points lo..hi (both included) in equal ratio steps no larger than 1 + max_step."""
    lo, hi, max_step = _scalar(lo, "lo"), _scalar(hi, "hi"), _scalar(max_step, "max_step")
    if not (0 < lo < hi and 0 < max_step < 1):
        raise ValueError(f"need 0 < lo < hi and 0 < max_step < 1, got {lo}, {hi}, {max_step}")
    n = int(np.ceil(np.log(hi / lo) / np.log1p(max_step) - 1e-9))
    return lo * (hi / lo) ** (np.arange(n + 1) / n)


def unit_margins(vdd, v_src_drain, v_common, v_out, vdsat_src, vdsat_cas):
    """Headroom of one PMOS unit (source, cascode, output switch), in V:
    (source Vsd - Vdsat, cascode Vsd - Vdsat, common node - output). The source runs from VDD to
    v_src_drain, the cascode from there to the common node v_common, the switch on to v_out."""
    vals = [_scalar(x, n) for x, n in ((vdd, "vdd"), (v_src_drain, "v_src_drain"),
                                        (v_common, "v_common"), (v_out, "v_out"),
                                        (vdsat_src, "vdsat_src"), (vdsat_cas, "vdsat_cas"))]
    vdd, x, c, out, ds, dc = vals
    if not vdd >= x >= c or ds <= 0 or dc <= 0:
        raise ValueError(f"not a PMOS stack from VDD down: vdd {vdd}, drain {x}, common {c}, "
                         f"vdsat {ds}, {dc}")
    return vdd - x - ds, x - c - dc, c - out


def kick_err_lsb(t_on, v_on, t_off, v_off, instants):
    """Worst |v_on - v_off| at the instants, in LSB, and its index: two runs of the same node
    (clock on, clock off) on their own time grids, each read by linear interpolation."""
    on = samples_at(t_on, v_on, instants)
    off = samples_at(t_off, v_off, instants)
    i = int(np.argmax(np.abs(on - off)))
    return float(abs(on[i] - off[i])) / LSB_V, i


def window_charges_fc(t, i, starts, stops):
    """The charge (fC) of a current i (A) over each window starts[k]..stops[k], by the trapezoid
    rule on the data points inside it and the interpolated ends (signed, as i is)."""
    t, i = _waveform(t, i)
    a, b = _array(np.atleast_1d(starts), "starts"), _array(np.atleast_1d(stops), "stops")
    if a.size != b.size:
        raise ValueError(f"starts and stops differ in length ({a.size} vs {b.size})")
    if np.any(b <= a) or a.min() < t[0] or b.max() > t[-1]:
        raise ValueError(f"windows must be non-empty and inside the data {t[0]:g}..{t[-1]:g}")
    out = []
    for t0, t1 in zip(a, b):
        inside = (t > t0) & (t < t1)
        tw = np.concatenate(([t0], t[inside], [t1]))
        iw = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
        out.append(np.sum((iw[1:] + iw[:-1]) * np.diff(tw)) / 2 * 1e15)
    return np.array(out)


def decision_counts(out, diff, vdd, min_overdrive):
    """A latch's decisions against its input: (n_high, n_low, n_wrong) over the decisions whose
    input difference diff (V, + where the output should go high) is at least min_overdrive (V)
    in magnitude. out: the next stage's output after each decision (V); an output between 10%
    and 90% of vdd counts as wrong (undecided)."""
    out, diff = _array(np.atleast_1d(out), "out"), _array(np.atleast_1d(diff), "diff")
    vdd, od = _scalar(vdd, "vdd"), _scalar(min_overdrive, "min_overdrive")
    if out.size != diff.size:
        raise ValueError(f"out and diff differ in length ({out.size} vs {diff.size})")
    if vdd <= 0 or od < 0:
        raise ValueError(f"need vdd > 0 and min_overdrive >= 0, got {vdd}, {od}")
    judged = np.abs(diff) >= od
    high, low = out > 0.9 * vdd, out < 0.1 * vdd
    n_high = int(np.sum(judged & high))
    n_low = int(np.sum(judged & low))
    wrong = judged & ~((high & (diff > 0)) | (low & (diff < 0)))
    return n_high, n_low, int(np.sum(wrong))


def pedestals_mv(t, v, falls, before, after):
    """Pedestal (mV) at each of falls: v(fall + after) - v(fall - before), with both read by
    linear interpolation; (levels in V, pedestals in mV). before and after are positive."""
    t, v = _waveform(t, v)
    falls = _array(np.atleast_1d(falls), "falls")
    before, after = _scalar(before, "before"), _scalar(after, "after")
    if before <= 0 or after <= 0:
        raise ValueError(f"before and after must be positive, got {before}, {after}")
    if np.any(np.diff(falls) <= before + after):
        raise ValueError("falls must be in time order, each read window apart")
    pre = samples_at(t, v, falls - before)
    post = samples_at(t, v, falls + after)
    return pre, (post - pre) * 1e3


def pedestal_summary(levels, peds_mv):
    """Figures of pedestals (mV) read at held levels (V), the levels in rising order:
    (worst magnitude, bow = max - min, the first level's signed pedestal, level of the worst)."""
    levels, p = _array(levels, "levels", 2), _array(peds_mv, "peds_mv", 2)
    if levels.size != p.size:
        raise ValueError(f"levels and pedestals differ in length ({levels.size} vs {p.size})")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels are not in rising order")
    i, worst = worst_magnitude(p)
    return abs(worst), float(p.max() - p.min()), float(p[0]), float(levels[i])


def bit_codes(bits, vdd):
    """The code on logic pins D0..D7 at each sample: bits is one row per sample, one column per
    pin with D0 first; a pin counts 1 above 90% of vdd and 0 below 10%, and a pin between the
    two is an error (a logic level still moving or undecided)."""
    try:
        b = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("bits: not numeric") from None
    vdd = _scalar(vdd, "vdd")
    if b.ndim != 2 or b.shape[0] < 1 or b.shape[1] != 8:
        raise ValueError(f"bits: need one row per sample of 8 pins, got shape {b.shape}")
    if not np.all(np.isfinite(b)) or vdd <= 0:
        raise ValueError("bits: contains NaN or inf, or vdd is not positive")
    high, low = b > 0.9 * vdd, b < 0.1 * vdd
    if not np.all(high | low):
        raise ValueError("bits: a pin sits between 10% and 90% of vdd")
    return high.astype(int) @ (1 << np.arange(8))


def steady_level(t, v, tol):
    """v at the end of t and the largest |v - v(t[0])| over the run; raise ValueError if that
    move is larger than tol (V)."""
    t, v = _waveform(t, v)
    tol = _scalar(tol, "tol")
    if tol <= 0:
        raise ValueError(f"tol must be positive, got {tol}")
    move = float(np.max(np.abs(v - v[0])))
    if move > tol:
        raise ValueError(f"the level moved {move:.3g} V (more than {tol:.3g} V)")
    return float(v[-1]), move
