"""model/tdac_model.sv in Icarus through benches/tdac_model_tb.sv, and the benches' code plans."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from tools import model_fit as mf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
import model_steps  # noqa: E402
import whole  # noqa: E402

L = mf.LSB_V
T_SAMPLE = 100e-9


def ideal(**over):
    p = {f"i_bit{k}": 0.390625e-6 * 2 ** k for k in range(8)}
    p.update({f"g_bit{k}": 0.0 for k in range(8)})
    p.update({f"c_node{n}": 0.5e-12 for n in mf.NODE_KNOTS})
    p.update(v_ref=0.5, r_load=1e4, c_h=0.46e-12, r_on=3e3, ped_a=-2e-4,
             ped_b=0.0, leak_a=0.0, leak_b=0.0, trim_code=8, r_mux=3e3, c_pad=12e-12)
    p.update({f"gain_trim{k}": (74 + k) / (90 - k) for k in range(16)})
    p.update(over)
    return p


@pytest.fixture(scope="module")
def exe(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    out = tmp_path_factory.mktemp("model") / "m.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), model.MODEL, model.TESTBENCH], check=True)
    return out


def run(exe, path, trim=8, codes=model.SEQUENCE):
    plan = os.path.join(os.path.dirname(path), "codes.txt")
    with open(plan, "w") as f:
        f.write("".join(f"{c}\n" for c in codes))
    return subprocess.run(["vvp", "-n", str(exe), f"+params={path}", f"+trim={trim}",
                           f"+codes={plan}"], capture_output=True, text=True)


def held(exe, path, codes=model.SEQUENCE, trim=8):
    r = run(exe, path, trim, codes)
    assert r.returncode == 0, r.stdout + r.stderr
    return mf.parse_model_run(r.stdout, codes)


def test_model_ideal_die(exe, tmp_path):
    # ideal bits and load: each held level is code x LSB plus the pedestal; trim 9 scales by
    # g(9)/g(8); a droop of leak_a over ~95 ns of hold shows with its sign
    path = tmp_path / "p.params"
    mf.write_params(path, ideal())
    ramp = held(exe, path)
    assert np.allclose(ramp, np.arange(256) * L - 2e-4, atol=2e-6)
    mf.write_params(path, ideal(leak_a=-1e-9))
    low = held(exe, path)
    assert np.allclose(ramp - low, 1e-9 * 95e-9 / 0.46e-12, rtol=0.05)
    mf.write_params(path, ideal(ped_a=0.0))
    nine = held(exe, path, trim=9)
    assert nine[255] == pytest.approx(255 * L * (83 / 81) / (82 / 82), rel=1e-5)


def test_model_refuses_bad_params(exe, tmp_path):
    path = tmp_path / "p.params"
    mf.write_params(path, ideal())
    good = path.read_text()
    assert run(exe, tmp_path / "missing.params").returncode != 0
    for body in (good.replace("c_h 4.6e-13\n", ""),             # a name missing
                 good.replace("c_node224 5e-13\n", ""),         # a knot of the node missing
                 good.replace("c_node0 5e-13", "c_node0 0.5p"),  # garbled value
                 good.replace("r_on 3000.0", "r_on 3k"),
                 good.replace("c_node96 5e-13", "c_node96 -5e-13"),  # a negative capacitance
                 good + "c_node 5e-13\n",                        # no knot's name
                 good + "c_node100 5e-13\n",
                 good + "r_onn 3000.0\n",                        # unknown name
                 good + "c_pad 1e-12 2e-12\n"):                  # extra field
        assert body != good
        path.write_text(body)
        r = run(exe, path)
        assert r.returncode != 0 and "held" not in r.stdout


def test_bench_refuses_bad_codes(exe, tmp_path):
    path = tmp_path / "p.params"
    mf.write_params(path, ideal())
    for codes in ([5, 0, 255, 255],          # no lead-in at code 0
                  [0, 255],                  # nothing read
                  [0, 0, 256, 0],            # out of range
                  [0, 0, "1x", 0],           # garbled
                  [0, 0, "", 0]):            # blank line
        r = run(exe, path, codes=codes)
        assert r.returncode != 0 and "held" not in r.stdout
    r = subprocess.run(["vvp", "-n", str(exe), f"+params={path}", "+trim=8"],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "held" not in r.stdout


# --- settling on a step, against the closed form ---
def residue(dv, c_h, c_node, r_load, t=T_SAMPLE):
    """What a sample phase leaves of a step dv: C_H's charge shared with the node, then both
    recovering through the load (R_on neglected)."""
    return dv * c_h / (c_h + c_node) * np.exp(-t / (r_load * (c_node + c_h)))


def within(got, want, rel=0.10):
    return abs(got - want) <= rel * abs(want)


def node(c0, unit=0.0):
    """The node's knots on the law c0 + unit n."""
    return {f"c_node{n}": c0 + unit * n for n in mf.NODE_KNOTS}


# large C_H and C_node, so the residue is several LSB; R_on's share of the time constant 1e-3
STEP = dict(c_h=2e-12, r_on=10.0, ped_a=0.0, leak_a=0.0, **node(1e-12))


def test_step_residue_closed_form(exe, tmp_path):
    # 0 -> 255 and the settled 255 after it: the held level falls short by the closed form's
    # residue, within 10%; a factor of 2 in tau, or C_H and C_node swapped, would not be within it
    path = tmp_path / "p.params"
    mf.write_params(path, ideal(**STEP))
    codes = [0, 0, 255, 255, 255]
    h = held(exe, path, codes)
    got = 255 * L - h[1]                            # against the code's static level
    dv, c_h, c_n, r = 255 * L, STEP["c_h"], 1e-12, 1e4
    assert got > 5 * L
    assert within(got, residue(dv, c_h, c_n, r))
    assert within(255 * L - h[2], residue(got, c_h, c_n, r))    # the next update takes its share
    assert not within(got, residue(dv, c_h, c_n, 2 * r))          # tau x 2
    assert not within(got, residue(dv, c_h, c_n, r / 2))          # tau / 2
    assert not within(got, residue(dv, c_n, c_h, r))              # C_H and C_node swapped


def test_node_law_follows_code(exe, tmp_path):
    # C_node = 0.2 pF + 4 fF a unit on: 0 -> 255 settles against C(255) = 1.22 pF, 255 -> 0
    # against C(0) = 0.2 pF and 0 -> 128 against C(128) = 0.712 pF; either end's capacitance in
    # place of the other is off by far more than 10%
    path = tmp_path / "p.params"
    c0, cu = 0.2e-12, 4e-15
    mf.write_params(path, ideal(**{**STEP, **node(c0, cu)}))
    codes = [0, 0, 255, 255, 0, 0, 128, 128, 128]
    h = held(exe, path, codes)
    up, down, half = h[2] - h[1], h[3] - h[4], h[6] - h[5]     # short of 255, above 0, short of 128
    dv, c_h, r = 255 * L, STEP["c_h"], 1e4
    c255 = c0 + 255 * cu
    assert within(up, residue(dv, c_h, c255, r)) and within(down, residue(dv, c_h, c0, r))
    assert within(half, residue(128 * L, c_h, c0 + 128 * cu, r))
    assert not within(up, residue(dv, c_h, c0, r)) and not within(down, residue(dv, c_h, c255, r))
    # the constant node of C(0) leaves 0 -> 255 as it leaves 255 -> 0
    mf.write_params(path, ideal(**{**STEP, **node(c0)}))
    flat = held(exe, path, codes)
    assert within(flat[2] - flat[1], residue(dv, c_h, c0, r))
    assert not within(flat[2] - flat[1], up)
    # one knot moved: the step that lands on it follows, one that lands elsewhere does not
    mf.write_params(path, ideal(**{**STEP, **node(c0, cu), "c_node255": 2 * c255}))
    bent = held(exe, path, codes)
    assert within(bent[2] - bent[1], residue(dv, c_h, 2 * c255, r))
    assert bent[6] - bent[5] == pytest.approx(half, rel=1e-3)
    # between knots the law is linear in the units on: 200 lies a quarter of the way from 192
    c192, c224 = c0 + 192 * cu, 2 * (c0 + 224 * cu)
    mf.write_params(path, ideal(**{**STEP, **node(c0, cu), "c_node224": c224}))
    mid = held(exe, path, [0, 0, 200, 200, 200])
    want = residue(200 * L, c_h, c192 + (c224 - c192) / 4, r)
    assert within(mid[2] - mid[1], want)
    assert not within(mid[2] - mid[1], residue(200 * L, c_h, c0 + 200 * cu, r))


def test_segments_cover_every_code_once():
    seen = []
    for seg in range(model.SEGMENTS):
        codes = model.segment_codes(seg)
        assert len(codes) == model.SEG_CODES + 2
        assert codes[0] == max(codes[1] - 1, 0)          # lead-in: the code before
        seen += codes[1:-1]
    assert seen == list(range(256))
    assert model.segment_codes(model.SEGMENTS - 1)[-1] == 255


def test_step_plan_is_wholes():
    assert model_steps.CODES is whole.CODES
    assert model_steps.SEQUENCE == [0] + whole.CODES + [whole.CODES[-1]]
    # both residues' steps are in it
    assert mf.residue_lsb(model_steps.SEQUENCE[:-1], np.zeros(len(whole.CODES))) == 0.0
