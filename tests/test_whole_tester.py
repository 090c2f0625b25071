"""benches/whole.py's tester reading from the test-mode operating point."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import whole  # noqa: E402
SpiceError = whole.SpiceError

VDD = 1.8


def run(atest, code=255, phi=VDD, muxen=VDD, n=34):
    """A transient's columns as read_tester asks for them: time, ATEST, D0..D7, PHI, MUXEN."""
    t = np.linspace(0, whole.T_TESTER, n)
    cols = [t, np.broadcast_to(atest, t.shape)]
    codes = np.broadcast_to(code, t.shape)
    cols += [np.where((codes >> k) & 1, VDD, 0.0) for k in range(8)]
    cols += [np.broadcast_to(phi, t.shape), np.broadcast_to(muxen, t.shape)]
    return np.column_stack(cols).astype(float)


def read(monkeypatch, data):
    monkeypatch.setattr(whole, "transient", lambda s, tstop, names, filename, tmax: data)
    return whole.read_tester(None, VDD)


def test_reads_the_last_level(monkeypatch):
    t = np.linspace(0, whole.T_TESTER, 34)
    atest = 0.992275 + 0.4e-6 * t / whole.T_TESTER   # 0.4 uV over the run
    assert read(monkeypatch, run(atest)) == pytest.approx(0.9922754, abs=1e-12)


def test_counter_leaving_255_fails(monkeypatch):
    code = np.full(34, 255)
    code[20] = 254                                    # D0 drops once
    with pytest.raises(SpiceError):
        read(monkeypatch, run(0.99, code=code))
    data = run(0.99)
    data[10, 2 + 3] = 0.9                             # D3 at half the supply
    with pytest.raises(ValueError):
        read(monkeypatch, data)


@pytest.mark.parametrize("pin", ["phi", "muxen"])
def test_phi_or_muxen_low_fails(monkeypatch, pin):
    low = np.full(34, VDD)
    low[-1] = 0.5
    with pytest.raises(SpiceError):
        read(monkeypatch, run(0.99, **{pin: low}))


@pytest.mark.parametrize("sign", [+1, -1])
def test_atest_moving_fails(monkeypatch, sign):
    t = np.linspace(0, whole.T_TESTER, 34)
    with pytest.raises(ValueError):                   # 2 uV either way: the pad not settled
        read(monkeypatch, run(0.99 + sign * 2e-6 * t / whole.T_TESTER))


def test_garbled_run_fails(monkeypatch):
    data = run(0.99)
    data[5, 1] = np.nan
    with pytest.raises(ValueError):
        read(monkeypatch, data)
    with pytest.raises((ValueError, IndexError)):
        read(monkeypatch, run(0.99)[:, :8])          # columns missing
