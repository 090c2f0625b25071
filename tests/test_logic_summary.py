"""Tests of tools/logic_summary.py: the logic bench's summary lines."""
import pytest

from tools.logic_summary import parse, SummaryError

GOOD = ("FAIL 1200 ns: test mode D = 00000000, expected 11111111\n"
        "logic_tb: checks = 1213\nlogic_tb: failures = 3\nlogic_tb: reset_unknowns = 2\n"
        "logic_tb.sv:187: $finish called at 610900000 (1ps)\n")


def test_known_answer():
    assert parse(GOOD) == {"failures": 3, "checks": 1213, "reset_unknowns": 2}


def test_names_not_swapped_whatever_the_order():
    lines = GOOD.splitlines()
    reordered = "\n".join([lines[3], lines[2], lines[0], lines[1]])
    assert parse(reordered) == {"failures": 3, "checks": 1213, "reset_unknowns": 2}


@pytest.mark.parametrize("bad", [
    GOOD.replace("logic_tb: reset_unknowns = 2\n", ""),          # missing line
    GOOD.replace("failures = 3", "failures = x"),                # garbled number
    GOOD.replace("failures = 3", "failures = -3"),               # negative
    GOOD.replace("failures = 3", "failures = 3.0"),              # not a count
    GOOD.replace("checks = 1213", "checks=1213"),                # malformed
    GOOD.replace("checks = 1213", "check = 1213"),               # unknown name
    GOOD + "logic_tb: failures = 0\n",                           # repeated
    GOOD.replace("checks = 1213", "checks = 0"),                 # no check made
    GOOD.replace("checks = 1213", "checks = 2"),                 # more failures than checks
    "",                                                          # no output at all
])
def test_missing_or_garbled_fails(bad):
    with pytest.raises(SummaryError):
        parse(bad)
