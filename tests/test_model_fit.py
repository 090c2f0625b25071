"""tools/model_fit.py: fits of the block runs, the parameter file, the model's agreement."""
import numpy as np
import pytest

from tools import model_fit as mf

L = mf.LSB_V


def params(**over):
    """An ideal die: binary bits of 0.390625 uA, 10 kOhm, no output conductance."""
    p = {f"i_bit{k}": 0.390625e-6 * 2 ** k for k in range(8)}
    p.update({f"g_bit{k}": 0.0 for k in range(8)})
    p.update({f"c_node{n}": 0.5e-12 + 2e-15 * n for n in mf.NODE_KNOTS})
    p.update(v_ref=0.5, r_load=1e4, c_h=0.46e-12, r_on=3e3, ped_a=1e-4, ped_b=0.0,
             leak_a=0.0, leak_b=0.0, trim_code=8, r_mux=3e3, c_pad=12e-12)
    p.update({f"gain_trim{k}": (74 + k) / (90 - k) for k in range(16)})
    p.update(over)
    return p


# --- fits ---
def test_line_fit_known():
    v = np.array([0.25, 0.5, 0.75, 1.0])
    i, g, resid = mf.line_fit(v, 1e-6 - 2e-9 * (v - 0.5), 0.5)
    assert i == pytest.approx(1e-6, rel=1e-9) and g == pytest.approx(2e-9, rel=1e-6)
    assert resid < 1e-15
    # sign: a current that rises with V is a negative conductance
    _, g, _ = mf.line_fit(v, 1e-6 + 2e-9 * v, 0.5)
    assert g == pytest.approx(-2e-9, rel=1e-6)


def test_chord_resistance_and_gains():
    v = np.array([0.25, 0.5, 1.0])
    assert mf.chord_resistance(v, v / 9998.0) == pytest.approx(9998.0, rel=1e-9)
    g = mf.gains([float(x) for x in range(1, 17)], 8)
    assert g[8] == 1.0 and g[0] == pytest.approx(1 / 9) and g[15] == pytest.approx(16 / 9)


def test_capacitance_known():
    f, c = 10e6, 0.5e-12
    y = 1e-4 + 2j * np.pi * f * c          # 10 kOhm in parallel with 0.5 pF
    assert mf.capacitance(1 / y, f) == pytest.approx(c, rel=1e-9)
    with pytest.raises(ValueError):       # an inductive reading is not a capacitance
        mf.capacitance(1 / (1e-4 - 2j * np.pi * f * c), f)


def test_node_cap_law():
    assert mf.NODE_KNOTS == [0, 32, 64, 96, 128, 160, 192, 224, 255]
    p = params()                                    # 0.5 pF + 2 fF a unit at every knot
    f = 1e-15
    assert mf.node_cap(p, [0, 100, 255]) == pytest.approx([500 * f, 700 * f, 1010 * f], rel=1e-9,
                                                          abs=0)
    # linear between knots: a knot raised moves its neighbours' spans only
    p["c_node224"] += 31 * f
    c = mf.node_cap(p, [192, 208, 224, 240, 255, 128])
    assert c == pytest.approx([884 * f, 931.5 * f, 979 * f, 980 * f + 15 * f, 1010 * f, 756 * f],
                              rel=1e-9, abs=0)
    dev, at = mf.node_cap_deviation(p, [208, 100], [916 * f, 701 * f])
    assert dev == pytest.approx(15.5 * f, rel=1e-9, abs=0) and at == 208
    dev, at = mf.node_cap_deviation(p, [100, 208], [720 * f, 931.5 * f])
    assert dev == pytest.approx(20 * f, rel=1e-9, abs=0) and at == 100


def test_node_cap_refuses():
    for units in (-1, 256, np.nan, "x"):
        with pytest.raises(ValueError):
            mf.node_cap(params(), units)
    for bad in (0.0, -1e-12, np.nan):
        with pytest.raises(ValueError):
            mf.node_cap(params(c_node96=bad), 10)
    p = params()
    del p["c_node255"]
    with pytest.raises(KeyError):
        mf.node_cap(p, 10)
    with pytest.raises(ValueError):
        mf.node_cap_deviation(params(), [1, 2], [1e-12])


def test_leak_and_pedestal_fits():
    vd = [0.25] * 5 + [1.0] * 5
    vh = list(np.linspace(0, 1, 5)) * 2
    i = [2e-12 + 5e-12 * (d - h) for d, h in zip(vd, vh)]
    a, b = mf.leak_fit(vd, vh, i)
    assert a == pytest.approx(2e-12, rel=1e-6) and b == pytest.approx(5e-12, rel=1e-6)
    pre = np.array([0.06, 0.37, 0.69, 0.94])
    a, b = mf.pedestal_fit(pre, pre + 1e-4 - 2e-4 * pre)
    assert a == pytest.approx(1e-4, rel=1e-6) and b == pytest.approx(-2e-4, rel=1e-6)


@pytest.mark.parametrize("bad", [None, "x", [1.0], [np.nan, 1.0], [1.0, 1.0]])
def test_fits_refuse_garbage(bad):
    with pytest.raises(ValueError):
        mf.line_fit(bad, [1.0, 2.0], 0.5)
    with pytest.raises(ValueError):
        mf.pedestal_fit(bad, [1.0, 2.0])


# --- the parameter file ---
def test_params_round_trip(tmp_path):
    path = tmp_path / "p.params"
    mf.write_params(path, params(), ["made by a test"])
    got = mf.read_params(path)
    assert got == pytest.approx(params())
    assert path.read_text().startswith("# made by a test\n")


def test_params_garbled_lines(tmp_path):
    path = tmp_path / "p.params"
    mf.write_params(path, params())
    good = path.read_text()
    assert "r_load 10000.0\n" in good
    for body in ("", "i_bit0 1e-6 # only one\n", good.replace("r_load 10000.0", "r_load 10k"),
                 good + "r_laod 1e4\n", good + "c_h 1e-12\n", good.replace("c_pad", "c_pad 1 2 #")):
        path.write_text(body)
        with pytest.raises(ValueError):
            mf.read_params(path)
    with pytest.raises(OSError):
        mf.read_params(tmp_path / "missing.params")
    with pytest.raises(ValueError):
        mf.write_params(path, {k: v for k, v in params().items() if k != "c_h"})


# --- the model's equations ---
def test_static_levels_ideal_and_trim():
    v = mf.static_levels(params())
    assert v[0] == 0 and v[255] == pytest.approx(255 * L, rel=1e-12)
    assert np.allclose(np.diff(v), L, rtol=1e-9)
    v9 = mf.static_levels(params(), trim=9)
    assert v9[255] / v[255] == pytest.approx((83 / 81) / (82 / 82), rel=1e-12)  # g(9)/g(8)


def test_static_levels_output_conductance():
    # bit 7 alone with g: V = R (i + g v_ref) / (1 + R g), lower than R i for V above v_ref
    g = 1e-9
    v = mf.static_levels(params(g_bit7=g, v_ref=0.25))
    i = 0.390625e-6 * 128
    assert v[128] == pytest.approx(1e4 * (i + g * 0.25) / (1 + 1e4 * g), rel=1e-12)
    assert v[128] < 1e4 * i
    v = mf.static_levels(params(), i_scale=[1, 1, 1, 1, 1, 1, 1, 1.01])
    assert v[128] == pytest.approx(1.01 * 128 * L, rel=1e-12) and v[127] == pytest.approx(127 * L)


# --- the model's output and the transistors' ---
def model_text(codes, levels):
    return "VCD info: nothing\n" + "".join(f"held {n} {codes[n]} {x:.9e}\n"
                                           for n, x in enumerate(levels, 1))


def test_parse_model_run():
    codes = [0] + list(range(256)) + [255]
    v = np.arange(256) * L
    got = mf.parse_model_run(model_text(codes, v) + "tdac_model_tb.sv:42: $finish called\n", codes)
    assert np.allclose(got, v, atol=1e-12)
    steps = [0, 0, 255, 0, 0]                        # codes repeat: read by update
    assert list(mf.parse_model_run(model_text(steps, [0.0, 1.0, 0.0]), steps)) == [0.0, 1.0, 0.0]
    good = model_text(codes, v)
    for bad in (model_text(codes, v[:255]),                        # an update missing
                good + "held 256 255 1.0\n",                       # an update twice
                good.replace("held 7 6 ", "held 7 6 x"),            # garbled value
                good.replace("held 7 6 ", "held 7 9 "),             # the wrong code
                good.replace("held 7 6 ", "held 8 6 ")):            # out of order
        with pytest.raises(ValueError):
            mf.parse_model_run(bad, codes)
    with pytest.raises(ValueError):
        mf.parse_model_run("", [0, 1])


@pytest.mark.parametrize("early, late", [(0.1, 0.3), (0.3, 0.1)])
def test_max_err_either_order(early, late):
    t = np.arange(256) * L
    m = t.copy()
    m[20] += early * L
    m[200] -= late * L              # a low model counts as much as a high one
    err, code = mf.max_err_lsb(m, t)
    assert err == pytest.approx(0.3, rel=1e-6)
    assert code == (20 if early > late else 200)
    assert mf.max_err_lsb(t, m)[0] == pytest.approx(err)


def test_max_err_refuses():
    t = np.arange(256) * L
    for a, b in ((t[:255], t), (t, np.where(np.arange(256) == 9, np.nan, t)), (None, t)):
        with pytest.raises(ValueError):
            mf.max_err_lsb(a, b)


def test_read_segment(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("# segment 1: trim 7, tester reading 0.99 V; code, held, node\n"
                    "32 0.125 0.1251\n33 0.129 0.1291\n")
    seg = mf.read_segment(path)
    assert seg["trim"] == 7 and seg["codes"] == [32, 33] and seg["held"][1] == 0.129
    for body in ("32 0.125 0.1251\n", "# trim 7\n32 0.125\n", "# trim 7\n",
                 "# trim 7\n32 abc 0.1\n"):
        path.write_text(body)
        with pytest.raises(ValueError):
            mf.read_segment(path)


@pytest.mark.parametrize("early, late", [(0.1, 0.3), (0.3, 0.1)])
def test_step_err_either_order(early, late):
    t = np.array([0, 255, 0, 127, 128], dtype=float) * L
    m = t.copy()
    m[1] += early * L
    m[3] -= late * L
    err, n = mf.step_err_lsb(m, t)
    assert err == pytest.approx(0.3, rel=1e-6)
    assert n == (1 if early > late else 3)
    assert mf.step_err_lsb(t, m)[0] == pytest.approx(err)


def test_step_err_refuses():
    t = np.arange(5) * L
    for a, b in ((t[:4], t), (t, np.where(np.arange(5) == 2, np.nan, t)), (None, t), ([], [])):
        with pytest.raises(ValueError):
            mf.step_err_lsb(a, b)


def test_residue_known():
    # lead-in 0, then 0 -> 255 short by 0.4 LSB, 255 -> 0, 254, 254 -> 255 settled
    codes = [0, 255, 0, 254, 255]
    held = np.array([255 - 0.4, 0.0, 254.0, 255.0]) * L
    assert mf.residue_lsb(codes, held) == pytest.approx(-0.4, rel=1e-9)
    held[0] = 255.3 * L                                   # overshoot reads positive
    assert mf.residue_lsb(codes, held) == pytest.approx(0.3, rel=1e-9)
    # whole's order: the first of each step counts
    codes = [0, 255, 254, 255, 0, 255]
    held = np.array([254.8, 254.0, 255.0, 0.0, 254.0]) * L
    assert mf.residue_lsb(codes, held) == pytest.approx(-0.2, rel=1e-9)


def test_residue_refuses():
    for codes, held in (([0, 255, 0], [1.0, 0.0]),           # no 254 -> 255
                        ([0, 254, 255], [1.0, 1.0]),         # no 0 -> 255
                        ([0, 255, 254, 255], [1.0, 1.0]),    # one level short
                        ([0, 255, 254, 255], [1.0, np.nan, 1.0])):
        with pytest.raises(ValueError):
            mf.residue_lsb(codes, held)
