import os
import subprocess
import sys

import pytest

from tools import trim

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools", "trim.py")
G8_TT = 0.9945  # untrimmed typical gain at trim 8


def cli(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


@pytest.mark.parametrize("r, code", [(0.85, 15), (1.0, 8), (1.14, 3)])
def test_pick_resistor_ends_and_typical(r, code):
    v8 = 0.99609 * G8_TT * r
    assert trim.pick(v8) == code
    err = trim.predict(v8, code) / trim.TARGET_V - 1
    assert abs(err) <= 0.0125
    assert cli(f"{v8:.6f}").stdout == f"{code}\n"


def test_ratio_law():
    assert trim.ratio(0) == pytest.approx(74 / 90, abs=1e-12)
    assert trim.ratio(8) == pytest.approx(1.0, abs=1e-12)
    assert trim.ratio(15) == pytest.approx(89 / 75, abs=1e-12)
    steps = [trim.ratio(k + 1) / trim.ratio(k) - 1 for k in range(15)]
    assert all(0 < s <= 0.025 for s in steps)
    assert trim.ratio(15) / trim.ratio(0) >= 1.18 / 0.82
    for bad in (-1, 16, 8.0, "8", True):
        with pytest.raises(ValueError):
            trim.ratio(bad)


def test_positive_offset_raises_pick_on_boundary():
    # reading just above the 8/9 midpoint: 8 is nearer by a hair with no offset
    v8 = 2 * trim.TARGET_V / (trim.ratio(8) + trim.ratio(9)) * (1 + 1e-5)
    assert trim.pick(v8, offset=0.0) == 8
    assert trim.pick(v8, offset=+0.001) == 9  # ATEST above VHOLD: held level lower
    assert trim.pick(v8, offset=-0.001) == 8
    assert trim.predict(v8, 9, offset=0.001) == pytest.approx(trim.predict(v8, 9) - 0.001)
    assert cli(f"{v8:.9f}", "--offset", "0.001").stdout == "9\n"
    assert cli(f"{v8:.9f}", "--offset", "0").stdout == "8\n"


def test_trim_range_edges():
    # reachable: 0.83 V picks 15, 1.23 V picks 0; just beyond (0.827, 1.235), the die is rejected
    assert trim.pick(0.83, 0.0) == 15
    assert trim.pick(1.23, 0.0) == 0
    for v8 in (0.827, 1.235):
        with pytest.raises(ValueError):
            trim.pick(v8, 0.0)


@pytest.mark.parametrize("bad", ["abc", "", "nan", "-1", "5", "inf", "0"])
def test_garbled_reading_fails(bad):
    with pytest.raises(ValueError):
        trim.pick(bad)
    p = cli(bad)
    assert p.returncode == 2 and p.stdout == "" and p.stderr


def test_cli_missing_or_garbled_args():
    for args in ((), ("0.99", "--offset", "x"), ("0.99", "--offset", "nan")):
        p = cli(*args)
        assert p.returncode == 2 and p.stdout == "" and p.stderr


# --- the measured ATEST offset (tools/atest_offset.toml) ---
def test_offset_file_round_trip(tmp_path):
    path = tmp_path / "atest_offset.toml"
    trim.write_offset(path, 0.00090207, "a test")
    assert trim.measured_offset(path) == pytest.approx(0.0009021, abs=1e-10)
    trim.write_offset(path, -0.0004, "a test")  # the sign survives
    assert trim.measured_offset(path) == pytest.approx(-0.0004, abs=1e-10)


@pytest.mark.parametrize("text", ["", "offset_v = \"0.0009\"\n", "offset_v = nan\n",
                                  "offset_v = inf\n", "offset = 0.0009\n", "offset_v = 0.5\n",
                                  "offset_v = 0.0009 0.001\n", "offset_v = true\n"])
def test_offset_file_garbled_fails(tmp_path, text):
    path = tmp_path / "atest_offset.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        trim.measured_offset(path)


def test_offset_file_missing_fails(tmp_path, monkeypatch):
    with pytest.raises(ValueError):
        trim.measured_offset(tmp_path / "none.toml")
    monkeypatch.setattr(trim, "OFFSET_FILE", str(tmp_path / "none.toml"))
    with pytest.raises(ValueError):
        trim.pick(0.99)  # the default offset comes from the file: no file, no pick
    assert trim.pick(0.99, 0.0) == 8  # an explicit offset needs no file


def test_pick_uses_committed_offset():
    off = trim.measured_offset()
    assert abs(off) < 0.005  # a fraction of a mV: the mux's drop and what the S/H leaves
    # just either side of the reading where codes 8 and 9 tie with the committed offset
    tie = 2 * (trim.TARGET_V + off) / (trim.ratio(8) + trim.ratio(9))
    assert trim.pick(tie * (1 - 1e-5)) == trim.pick(tie * (1 - 1e-5), off) == 9
    assert trim.pick(tie * (1 + 1e-5)) == trim.pick(tie * (1 + 1e-5), off) == 8
    assert cli(f"{tie * (1 - 1e-5):.9f}").stdout == "9\n"
