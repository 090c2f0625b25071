"""model/tdac_model.sv in Icarus through benches/tdac_model_tb.sv, and the bench's code plan."""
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

L = mf.LSB_V


def ideal(**over):
    p = {f"i_bit{k}": 0.390625e-6 * 2 ** k for k in range(8)}
    p.update({f"g_bit{k}": 0.0 for k in range(8)})
    p.update(v_ref=0.5, r_load=1e4, c_node=0.5e-12, c_h=0.46e-12, r_on=3e3, ped_a=-2e-4,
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


def run(exe, path, trim=8):
    return subprocess.run(["vvp", "-n", str(exe), f"+params={path}", f"+trim={trim}"],
                          capture_output=True, text=True)


def test_model_ideal_die(exe, tmp_path):
    # ideal bits and load: each held level is code x LSB plus the pedestal; trim 9 scales by
    # g(9)/g(8); a droop of leak_a over ~95 ns of hold shows with its sign
    path = tmp_path / "p.params"
    mf.write_params(path, ideal())
    held = mf.parse_model_held(run(exe, path).stdout)
    assert np.allclose(held, np.arange(256) * L - 2e-4, atol=2e-6)
    mf.write_params(path, ideal(leak_a=-1e-9))
    low = mf.parse_model_held(run(exe, path).stdout)
    assert np.allclose(held - low, 1e-9 * 95e-9 / 0.46e-12, rtol=0.05)
    mf.write_params(path, ideal(ped_a=0.0))
    nine = mf.parse_model_held(run(exe, path, trim=9).stdout)
    assert nine[255] == pytest.approx(255 * L * (83 / 81) / (82 / 82), rel=1e-5)


def test_model_refuses_bad_params(exe, tmp_path):
    path = tmp_path / "p.params"
    mf.write_params(path, ideal())
    good = path.read_text()
    assert run(exe, tmp_path / "missing.params").returncode != 0
    for body in (good.replace("c_h 4.6e-13\n", ""),             # a name missing
                 good.replace("r_on 3000.0", "r_on 3k"),         # garbled value
                 good + "r_onn 3000.0\n",                        # unknown name
                 good + "c_pad 1e-12 2e-12\n"):                  # extra field
        assert body != good
        path.write_text(body)
        r = run(exe, path)
        assert r.returncode != 0 and "held" not in r.stdout


def test_segments_cover_every_code_once():
    seen = []
    for seg in range(model.SEGMENTS):
        codes = model.segment_codes(seg)
        assert len(codes) == model.SEG_CODES + 2
        assert codes[0] == max(codes[1] - 1, 0)          # lead-in: the code before
        seen += codes[1:-1]
    assert seen == list(range(256))
    assert model.segment_codes(model.SEGMENTS - 1)[-1] == 255
