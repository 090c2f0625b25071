"""What benches/session.py takes for a failed ngspice command."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import session  # noqa: E402


def fatal(line):
    return bool(session.FATAL.search(line)) and not session.FALLBACK.match(line)


@pytest.mark.parametrize("line", ["Warning: Dynamic gmin stepping failed",
                                  "Warning: True gmin stepping failed",
                                  "Note: Starting dynamic gmin stepping",
                                  "tdacval = 4.9e-01"])
def test_gmin_fallback_notes_pass(line):
    assert not fatal(line)


@pytest.mark.parametrize("line", ["Warning: source stepping failed",
                                  "Error: Transient op failed, timestep too small",
                                  "doAnalyses: op simulation(s) aborted",
                                  "Warning: Dynamic gmin stepping failed; giving up",
                                  "Error: no such vector v(xcore.iout)"])
def test_failures_stay_fatal(line):
    assert fatal(line)
