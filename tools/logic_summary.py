"""The logic bench's figures, read from the summary lines that benches/logic_tb.sv prints last.

    logic_tb: checks = N
    logic_tb: failures = N
    logic_tb: reset_unknowns = N

Each must stand exactly once, as a whole non-negative number, and the run must have made at least
one check. A missing, repeated or garbled line raises SummaryError: never a zero.
"""
import re

PREFIX = "logic_tb:"
NAMES = ("failures", "checks", "reset_unknowns")


class SummaryError(Exception):
    pass


def parse(text):
    """{name: int} for NAMES from the simulator's output."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(PREFIX):
            continue
        m = re.fullmatch(r"logic_tb: (\w+) = (\d+)\s*", line)
        if not m or m.group(1) not in NAMES:
            raise SummaryError(f"unparsed summary line: {line!r}")
        if m.group(1) in found:
            raise SummaryError(f"summary line repeated: {line!r}")
        found[m.group(1)] = int(m.group(2))
    missing = [n for n in NAMES if n not in found]
    if missing:
        raise SummaryError(f"no summary line for {', '.join(missing)}")
    if found["checks"] == 0 or found["failures"] > found["checks"]:
        raise SummaryError(f"{found['failures']} failures of {found['checks']} checks")
    return {n: found[n] for n in NAMES}
