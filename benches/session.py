"""One ngspice session a die, driven a command at a time.

A tdac bench must replay the tester on its own die before it measures (architecture, 'Benches'):
read ATEST at code 255 at 27 C and 1.80 V, pick the trim with tools/trim.py, then measure at the
run's corner. A mismatch draw lives as long as the ngspice session that made it, so the bench keeps
one session open in pipe mode and talks to it: set a level, run an analysis, read a value, set the
trim that trim.py chose, and so on. Changing temperature uses `option temp=` (a `reset` would
put the deck's .temp back), changing a level uses `alter` on a source.

The deck is signoff's header (models, corner, seed) and netlist (the cells), then the bench's
circuit, solved with KLU, ngspice's sparse solver for large circuits (operating points ~3 times
faster than with the default solver on the extracted array, the same levels to 1 nV:
runs/sweep.md). Everything runs in $SIGNOFF_DIR, which keeps the deck and a log of the whole
exchange.
Any ngspice error, a missing value or a session that stops answering raises SpiceError, so the
bench exits non-zero: a run that can't finish is never a pass.
"""
import os
import queue
import re
import subprocess
import threading

import numpy as np

# What signoff's own runs set (its .spiceinit): one thread, the kit's compatibility mode.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=12
set ngbehavior=hsa
"""

# ngspice's own words for a failed command or analysis.
FATAL = re.compile(r"error|aborted|timestep too small|singular matrix|no convergence|"
                   r"not available|no such vector|unknown|can't find|cannot|failed", re.I)
# ngspice's notes while it looks for an operating point: when gmin stepping fails, source
# stepping follows, and a solution it finds is a converged operating point. Source stepping
# failing stays fatal: what would follow is the transient operating point, which can leave latches
# metastable (and whose own failure prints an error anyway).
FALLBACK = re.compile(r"^\s*Warning: (dynamic|true) gmin stepping failed\s*$", re.I)
PROMPT = re.compile(r"^ngspice \d+ -> ")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    pass


def env(name):
    """A variable that signoff sets for a command bench; missing is an error, not a default."""
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"${name} is not set: run this bench through signoff")
    return value


class Session:
    def __init__(self, title, circuit, includes=(), timeout_s=900):
        self.dir = env("SIGNOFF_DIR")
        self.timeout_s = timeout_s
        with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        deck = os.path.join(self.dir, "session.sp")
        with open(deck, "w") as f:
            f.write(f"* {title}\n.include {env('SIGNOFF_HEADER')}\n"
                    f".include {env('SIGNOFF_NETLIST')}\n")
            for path in includes:  # levels above the listed cells, such as tdac_core
                if not os.path.isfile(path):
                    raise SpiceError(f"missing {path}")
                f.write(f".include {os.path.abspath(path)}\n")  # ngspice runs in SIGNOFF_DIR
            f.write(f".options klu\n{circuit}\n.end\n")
        self.log = open(os.path.join(self.dir, "session.log"), "w")
        self.proc = subprocess.Popen(["ngspice", "-p", deck], cwd=self.dir, text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.count = 0
        self.cmd("echo session-start")  # the deck's own load errors surface here

    def _read(self):
        for line in self.proc.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def cmd(self, line):
        """Run one control-language line; return what it printed. Raise on any error."""
        self.count += 1
        tag = f"@@end{self.count}"
        self.log.write(f">>> {line}\n")
        self.proc.stdin.write(f"{line}\necho {tag}\n")
        self.proc.stdin.flush()
        out = []
        while True:
            try:
                got = self.lines.get(timeout=self.timeout_s)
            except queue.Empty:
                self.close()
                raise SpiceError(f"ngspice gave no answer to '{line}' in {self.timeout_s} s")
            if got is None:
                raise SpiceError(f"ngspice stopped during '{line}'; see {self.log.name}")
            self.log.write(got + "\n")
            text = PROMPT.sub("", got)
            if text.strip() == tag:
                break
            if PROMPT.match(got):
                continue  # the echo of a command, not its output
            if FATAL.search(text) and not FALLBACK.match(text):
                self.log.flush()
                raise SpiceError(f"ngspice: '{text.strip()}' after '{line}'; see {self.log.name}")
            out.append(text)
        self.log.flush()
        return out

    def value(self, expr):
        """The value of a scalar expression (a node voltage at an operating point, say)."""
        self.cmd(f"let tdacval = {expr}")
        out = self.cmd("print tdacval")
        for line in out:
            m = re.match(rf"\s*tdacval\s*=\s*({NUMBER})\s*$", line)
            if m:
                return float(m.group(1))
        raise SpiceError(f"no value printed for '{expr}': {out}")

    def save(self, names):
        """Keep only these vectors in the next analyses (ngspice's `save`; without it a transient
        keeps every node of the circuit, ~4,400 vectors here). `unsave` goes back to all."""
        if not names:
            raise SpiceError("save: no vectors named")
        self.cmd("delete all")
        self.cmd("save " + " ".join(names))

    def unsave(self):
        """Every vector again (an operating point is one row, so this costs nothing there)."""
        self.cmd("delete all")

    def temp(self, celsius):
        self.cmd(f"option temp={celsius}")

    def alter_dc(self, source, volts):
        self.cmd(f"alter {source} dc={volts!r}")

    def waves(self, names, filename):
        """Vectors of the last analysis, as columns after its scale (time or the swept source)."""
        path = os.path.join(self.dir, filename)
        self.cmd("set wr_singlescale")
        self.cmd("set wr_vecnames")
        self.cmd(f"wrdata {filename} {' '.join(names)}")
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as e:
            raise SpiceError(f"could not read {path}: {e}") from None
        if data.shape[1] != len(names) + 1 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
            raise SpiceError(f"{path}: expected {len(names) + 1} finite columns, got {data.shape}")
        return data

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.proc.kill()
        self.log.close()
