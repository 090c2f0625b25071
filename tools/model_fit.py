"""Model parameters and the model's agreement: fits of block runs, the parameter file, held levels.

Used by benches/model.py (parameters from block runs, the model against the transistors on the
ramp), benches/model_steps.py (the same on steps) and tools/model_mc.py (the model's equations over mismatch dies). Every function raises ValueError on
missing, NaN, too short or garbled input, so no figure is computed from a broken run.
"""
import math
import re

import numpy as np

from tools.measure import _array, LSB_V

# The DAC node's knots: the units on at which its capacitance is measured (the model's law is
# linear in the units on between them).
NODE_KNOTS = [32 * j for j in range(8)] + [255]
# The names that model/tdac_model.sv reads (its interface); a file lacking one is refused.
PARAM_NAMES = ([f"i_bit{k}" for k in range(8)] + [f"g_bit{k}" for k in range(8)]
               + [f"c_node{n}" for n in NODE_KNOTS]
               + ["v_ref", "r_load", "c_h", "r_on", "ped_a", "ped_b", "leak_a",
                  "leak_b", "trim_code"] + [f"gain_trim{k}" for k in range(16)]
               + ["r_mux", "c_pad"])
# What the bench's `bits` part writes for tools/model_mc.py: a die's bits and load at its trim.
BIT_NAMES = ([f"i_bit{k}" for k in range(8)] + [f"g_bit{k}" for k in range(8)]
             + ["v_ref", "r_load", "trim_code"])
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def line_fit(v, i, v_ref):
    """Least-squares line through (v, i): returns (i at v_ref, g = -slope, largest residual).
    The law is the model's I(V) = i_ref - g (V - v_ref)."""
    v, i = _array(v, "v", 2), _array(i, "i", 2)
    if v.size != i.size:
        raise ValueError(f"v and i differ in length ({v.size} vs {i.size})")
    if np.ptp(v) <= 0:
        raise ValueError("v: need two different levels")
    slope, icept = np.polyfit(v, i, 1)
    resid = float(np.max(np.abs(i - (icept + slope * v))))
    return float(icept + slope * float(v_ref)), float(-slope), resid


def chord_resistance(v, i):
    """Resistance of the line through the origin that fits (v, i) best (least squares on i)."""
    v, i = _array(v, "v", 1), _array(i, "i", 1)
    if v.size != i.size:
        raise ValueError(f"v and i differ in length ({v.size} vs {i.size})")
    if not np.all(v * i > 0):
        raise ValueError("v and i: need a positive resistance at every point")
    return float(np.sum(v * v) / np.sum(v * i))


def gains(currents, ref):
    """Each full-scale current over the one at trim code ref."""
    c = _array(currents, "currents", 16)
    if c.size != 16 or not np.all(c > 0):
        raise ValueError(f"currents: need 16 positive values, got {c}")
    return list(c / c[int(ref)])


def capacitance(y_or_v, freq, injected=1.0):
    """Capacitance (F) from the complex voltage v that `injected` A of AC makes at a node: the
    imaginary part of the node's admittance injected / v over 2 pi f."""
    v = complex(y_or_v)
    if not (math.isfinite(v.real) and math.isfinite(v.imag)) or v == 0:
        raise ValueError(f"not a usable AC voltage: {y_or_v!r}")
    c = (injected / v).imag / (2 * math.pi * float(freq))
    if not c > 0:
        raise ValueError(f"no capacitance in {y_or_v!r} at {freq} Hz (got {c})")
    return c


def node_cap(p, units):
    """The model's DAC node capacitance (F) at `units` units on: linear in the units on between
    the knots' c_node<n>."""
    n = _array(np.atleast_1d(units), "units")
    if np.any(n < 0) or np.any(n > 255):
        raise ValueError(f"units: need 0..255, got {n}")
    c = _array([p[f"c_node{k}"] for k in NODE_KNOTS], "c_node", len(NODE_KNOTS))
    if not np.all(c > 0):
        raise ValueError(f"c_node: need positive capacitances, got {c}")
    return np.interp(n, NODE_KNOTS, c)


def node_cap_deviation(p, codes, caps):
    """(largest abs(measured - node_cap), its code) at codes probed between the knots."""
    n, c = _array(codes, "codes"), _array(caps, "caps")
    if n.size != c.size:
        raise ValueError(f"codes and caps differ in length ({n.size} vs {c.size})")
    d = np.abs(c - node_cap(p, n))
    k = int(np.argmax(d))
    return float(d[k]), int(n[k])


def leak_fit(v_dac, v_hold, i_leak):
    """(leak_a, leak_b) of leakage = leak_a + leak_b (v_dac - v_hold), least squares."""
    vd, vh, i = (_array(x, n, 2) for x, n in ((v_dac, "v_dac"), (v_hold, "v_hold"),
                                              (i_leak, "i_leak")))
    if not vd.size == vh.size == i.size:
        raise ValueError("v_dac, v_hold and i_leak differ in length")
    dv = vd - vh
    if np.ptp(dv) <= 0:
        raise ValueError("v_dac - v_hold: need two different values")
    b, a = np.polyfit(dv, i, 1)
    return float(a), float(b)


def pedestal_fit(pre, post):
    """(ped_a, ped_b) of post - pre = ped_a + ped_b pre (the held level's step at PHI's fall)."""
    pre, post = _array(pre, "pre", 2), _array(post, "post", 2)
    if pre.size != post.size:
        raise ValueError("pre and post differ in length")
    if np.ptp(pre) <= 0:
        raise ValueError("pre: need two different levels")
    b, a = np.polyfit(pre, post - pre, 1)
    return float(a), float(b)


def write_params(path, params, comments=(), names=PARAM_NAMES):
    """The parameter file that model/tdac_model.sv reads: `name value` a line, `#` comments.
    names: the names written (every one needed), the model's unless given."""
    missing = [n for n in names if n not in params]
    if missing:
        raise ValueError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as f:
        for c in comments:
            f.write(f"# {c}\n")
        for n in names:
            x = float(params[n])
            if not math.isfinite(x):
                raise ValueError(f"{n} = {x} is not finite")
            f.write(f"{n} {x!r}\n")


def read_params(path, names=PARAM_NAMES):
    """The parameter file as {name: float}, read as the model reads it: every one of names (the
    model's unless given) once, nothing unparsed."""
    out = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            body = line.split("#", 1)[0].strip()
            if not body:
                continue
            m = re.fullmatch(rf"(\w+)\s+({NUMBER})", body)
            if not m or m.group(1) not in names or m.group(1) in out:
                raise ValueError(f"{path}:{n}: not a parameter line: {line.strip()!r}")
            out[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in out]
    if missing:
        raise ValueError(f"{path}: parameters missing: {', '.join(missing)}")
    return out


def parse_model_run(text, codes):
    """The held levels that benches/tdac_model_tb.sv prints for the code list `codes` (lead-in
    first, then the codes whose held levels are read, then the update that reads the last),
    `held N CODE VOLTS` a line: update N = 1 .. len(codes) - 2 once each, in order, with its
    code. Returns them as an array in update order. Other lines are ignored; a garbled held line,
    a wrong code or a missing update fails."""
    codes = [int(c) for c in codes]
    if len(codes) < 3:
        raise ValueError(f"codes: need a lead-in and two more, got {codes}")
    held = []
    for line in text.splitlines():
        if not line.startswith("held"):
            continue
        m = re.fullmatch(rf"held\s+(\d+)\s+(\d+)\s+({NUMBER})\s*", line)
        if not m:
            raise ValueError(f"garbled line from the model: {line!r}")
        n, c = int(m.group(1)), int(m.group(2))
        if n != len(held) + 1 or n > len(codes) - 2 or c != codes[n]:
            raise ValueError(f"update {n} out of order, beyond the list or not code {c}: {line!r}")
        held.append(float(m.group(3)))
    if len(held) != len(codes) - 2:
        raise ValueError(f"the model printed {len(held)} held levels of {len(codes) - 2}")
    return _array(held, "held")


def read_segment(path):
    """A transistor segment's held.txt: {'trim': k, 'codes': [...], 'held': array}."""
    codes, held, trim = [], [], None
    with open(path) as f:
        for line in f:
            if line.startswith("#"):
                m = re.search(r"trim (\d+)", line)
                if m:
                    trim = int(m.group(1))
                continue
            w = line.split()
            if len(w) != 3:
                raise ValueError(f"{path}: garbled line {line.strip()!r}")
            codes.append(int(w[0]))
            held.append(float(w[1]))
    if trim is None or not codes:
        raise ValueError(f"{path}: no trim or no codes")
    return {"trim": trim, "codes": codes, "held": _array(held, "held")}


def max_err_lsb(model, transistors):
    """(worst abs(model - transistors) in LSB_V, the code where it is) over the 256 codes."""
    m, t = _array(model, "model", 256), _array(transistors, "transistors", 256)
    if m.size != 256 or t.size != 256:
        raise ValueError(f"need 256 codes each, got {m.size} and {t.size}")
    e = np.abs(m - t) / LSB_V
    c = int(np.argmax(e))
    return float(e[c]), c


def step_err_lsb(model, transistors):
    """(worst abs(model - transistors) in LSB_V, the update where it is) over a run's held levels,
    in update order."""
    m, t = _array(model, "model"), _array(transistors, "transistors")
    if m.size != t.size:
        raise ValueError(f"model and transistors differ in length ({m.size} vs {t.size})")
    e = np.abs(m - t) / LSB_V
    n = int(np.argmax(e))
    return float(e[n]), n


def residue_lsb(codes, held):
    """The held level after the first 0 -> 255 step less the one after the first 254 -> 255 step
    (the settled code-255 level), in LSB_V: negative when the step is left short. codes and held
    are in update order, codes with the code before the first held one in front."""
    codes = [int(c) for c in codes]
    h = _array(held, "held")
    if len(codes) != h.size + 1:
        raise ValueError(f"need one code more than held levels, got {len(codes)} and {h.size}")

    def after(a, b):
        for n in range(1, len(codes)):
            if codes[n - 1] == a and codes[n] == b:
                return n - 1
        raise ValueError(f"no {a} -> {b} step in the codes")

    return float((h[after(0, 255)] - h[after(254, 255)]) / LSB_V)


def static_levels(p, trim=None, i_scale=None):
    """The model's settled DAC node for codes 0..255 (V): V = r_load sum_on I_k(V),
    I_k(V) = s (i_bitk - g_bitk (V - v_ref)) with s = gain_trim[trim] / gain_trim[trim_code],
    solved in closed form. i_scale: optional per-bit factors (a mismatch die's bit currents)."""
    trim = int(p["trim_code"]) if trim is None else int(trim)
    s = p[f"gain_trim{trim}"] / p[f"gain_trim{int(p['trim_code'])}"]
    f = np.ones(8) if i_scale is None else _array(i_scale, "i_scale", 8)
    if f.size != 8:
        raise ValueError("i_scale: need 8 bit factors")
    i = np.array([p[f"i_bit{k}"] for k in range(8)]) * s * f
    g = np.array([p[f"g_bit{k}"] for k in range(8)]) * s * f
    bits = (np.arange(256)[:, None] >> np.arange(8)) & 1
    si, sg = bits @ (i + g * p["v_ref"]), bits @ g
    r = p["r_load"]
    return r * si / (1 + r * sg)
