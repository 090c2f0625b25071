"""logic: the self-checking bench of tdac_ctrl around the real-number model, in Icarus.

Rows logic_failures (failures = 0), logic_checks (checks >= 256) and logic_reset
(reset_unknowns = 0); an RTL simulation, run once (no_corners in signoff/tdac.toml).
Compiles benches/logic_tb.sv, rtl/tdac_ctrl.sv and model/tdac_model.sv with iverilog -g2012 (the
bench first: its `timescale stands for files without one), runs vvp with the ideal parameter set
tests/cases/logic_model.params, and prints the summary lines' figures (tools/logic_summary.py).
A compile error, a simulator error ($fatal included) or a missing or unparsed summary line exits 1.
The simulator's output stays in the run folder ($SIGNOFF_DIR, else build/logic_tb), logic_tb.log.
"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools.logic_summary import parse, SummaryError  # noqa: E402

SOURCES = ["benches/logic_tb.sv", "rtl/tdac_ctrl.sv", "model/tdac_model.sv"]
PARAMS = "tests/cases/logic_model.params"


def run(cmd, log):
    """Runs cmd, appends its output to log; its output, or exit 1 if it failed."""
    done = subprocess.run(cmd, capture_output=True, text=True)
    with open(log, "a") as f:
        f.write(f"$ {' '.join(cmd)}\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        sys.exit(f"logic: {cmd[0]} exited {done.returncode} (log: {log})")
    return done.stdout


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_tb")
    os.makedirs(work, exist_ok=True)
    log = os.path.join(work, "logic_tb.log")
    open(log, "w").close()
    for path in SOURCES + [PARAMS]:
        if not os.path.isfile(os.path.join(ROOT, path)):
            sys.exit(f"logic: missing {path}")
    sim = os.path.join(work, "logic_tb.vvp")
    run(["iverilog", "-g2012", "-Wall", "-o", sim, *[os.path.join(ROOT, p) for p in SOURCES]], log)
    out = run(["vvp", "-n", sim, f"+params={os.path.join(ROOT, PARAMS)}"], log)
    try:
        figures = parse(out)
    except SummaryError as e:
        sys.exit(f"logic: {e} (log: {log})")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
