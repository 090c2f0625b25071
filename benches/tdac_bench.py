"""What every tdac bench puts around the core, and the tester's trim replay.

Around tdac_core (spice/tdac_core.sp):
- VDD from one source at the run's supply; IREF is the platform's 10 uA with 100 MOhm from IREF
  to VSS (R9), and the bench prints V(IREF).
- Logic pins (D0..D7, PHI, MUXEN) and trim pins are driven through 1 kOhm. A pin's drive is a
  waveform source (PWL with 0.5 ns edges, 0 V at t = 0) in series with a DC source that the replay
  uses to hold a level at an operating point and sets back to 0 V afterwards.
- ATEST carries the pad (2 pF), the cable (10 pF) and the tester (100 MOhm).
- VHOLD drives the gate of a comparator's input pair: NMOS pair, 20 uA tail, kit devices.

The replay (R3): at 27 C and 1.80 V, trim 8, code 255, sample switch closed and mux on, read ATEST
at its operating point; tools/trim.py picks the code; the bench then sets that trim and moves to its
own corner. Nothing else is changed in the session, so the die keeps its mismatch draw.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches.session import Session, SpiceError, env  # noqa: E402
from tools import trim  # noqa: E402

EDGE = 0.5e-9          # logic edges (s)
TESTER_VDD = 1.8       # the tester's reading: 1.80 V, 27 C, trim 8, code 255
TESTER_TEMP = 27
TESTER_TRIM = 8
# ATEST minus the held level, which trim.py takes off its prediction. First cut: 0 V, until the
# fs bench has measured the pedestal and the mux drop at tt (doc/datasheet.md says which run).
ATEST_OFFSET_V = 0.0

PINS = [f"d{k}" for k in range(8)] + ["phi", "muxen"]
CORE = [os.path.join(ROOT, "spice", "tdac_core.sp")]  # wiring only: included, not a listed cell

COMPARATOR_AND_PAD = """
* ATEST: pad 2 pF, cable 10 pF, tester 100 MOhm
Cpad atest 0 2p
Ccab atest 0 10p
Rtst atest 0 100meg
* comparator input pair on VHOLD: NMOS pair, 20 uA tail (next stage of the receiver)
Vcref cref 0 0.5
Itail vdd ctb 20u
XMT0 ctb ctb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1 cs ctb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI1 co1 vhold cs 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2 co2 cref cs 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1 co1 co1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 co2 co2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def corner():
    """The run's corner as signoff sets it: (vdd in V, temperature in C)."""
    try:
        return float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
    except ValueError as e:
        raise SpiceError(f"bad corner in the environment: {e}") from None


def pwl_points(points, vdd, start=0):
    """(time, volts) corners of a pin from (time, level 0/1) changes, 0.5 ns edges; the pin sits
    at level `start` (0 unless said) at t = 0."""
    out = [(0.0, start * vdd)]
    level = start
    for t, new in points:
        if new == level:
            continue
        if t <= out[-1][0]:
            raise ValueError("pin changes must come after t = 0 and in time order")
        out += [(t, level * vdd), (t + EDGE, new * vdd)]
        level = new
    return out


def pwl(points, vdd):
    """A PWL source body for the same pin."""
    return "PWL(" + " ".join(f"{t:.5e} {v:g}" for t, v in pwl_points(points, vdd)) + ")"


def alter_pwl(s, source, points, vdd, start=0):
    """Give a PWL source new corners in a running session."""
    flat = " ".join(f"{t:.5e} {v:g}" for t, v in pwl_points(points, vdd, start))
    s.cmd(f"alter @{source}[pwl] = [ {flat} ]")


def circuit(vdd, waves=None, extra=""):
    """The core with its drives and loads. waves: pin -> [(time, 0/1), ...] for a transient."""
    waves = waves or {}
    lines = ["Vsup vdd 0 {vdd}".replace("{vdd}", repr(vdd)),
             "Iref vdd iref 10u", "Rref iref 0 100meg"]
    for b in range(4):
        lines += [f"Vt{b} t{b}s 0 0", f"Rt{b} t{b}s t{b} 1k"]
    for p in PINS:
        body = pwl(waves[p], vdd) if p in waves else "0"
        lines += [f"Vw{p} {p}w 0 {body}", f"Vo{p} {p}s {p}w 0", f"R{p} {p}s {p} 1k"]
    lines.append("Xcore vdd 0 iref t0 t1 t2 t3 d0 d1 d2 d3 d4 d5 d6 d7 phi muxen vhold atest "
                 "tdac_core")
    return "\n".join(lines) + "\n" + COMPARATOR_AND_PAD + extra


def set_trim(s, k, vdd):
    for b in range(4):
        s.alter_dc(f"vt{b}", vdd * ((k >> b) & 1))


def set_override(s, levels):
    """Hold pins at DC levels (V) for an operating point; pins not named go back to 0 V."""
    for p in PINS:
        s.alter_dc(f"vo{p}", levels.get(p, 0.0))


def core_tester_state(s, vdd):
    """Code 255, sample switch closed, mux on, through the core's own pins."""
    set_override(s, {**{f"d{k}": vdd for k in range(8)}, "phi": vdd, "muxen": vdd})


def core_run_state(s, vdd):
    """Every pin back on its waveform (0 V at t = 0)."""
    set_override(s, {})


def read_atest_op(s):
    """The tester's DC reading: ATEST at the operating point."""
    s.cmd("op")
    return s.value("v(atest)")


def replay(s, vdd_run, temp_run, tester_state=core_tester_state, run_state=core_run_state,
           read=read_atest_op):
    """The tester on this die, then the run's corner with the picked trim. Returns (k, V8)."""
    s.alter_dc("vsup", TESTER_VDD)
    s.temp(TESTER_TEMP)
    set_trim(s, TESTER_TRIM, TESTER_VDD)
    tester_state(s, TESTER_VDD)
    v8 = read(s)
    try:
        k = trim.pick(v8, ATEST_OFFSET_V)
    except ValueError as e:
        raise SpiceError(f"trim pick failed for ATEST = {v8} V: {e}") from None
    run_state(s, vdd_run)
    s.alter_dc("vsup", vdd_run)
    set_trim(s, k, vdd_run)
    s.temp(temp_run)
    return k, v8


def start(title, waves=None, extra="", includes=(), options=()):
    """A session on this run's die, already replayed. Returns (session, vdd, temp, k, v8).
    includes: more SPICE files after $SIGNOFF_NETLIST (other blocks' schematics when the netlist
    holds a drawn block alone); options: ngspice options set before the first analysis."""
    vdd, temp = corner()
    s = Session(title, circuit(vdd, waves, extra), includes=CORE + list(includes))
    for opt in options:
        s.cmd(f"option {opt}")
    k, v8 = replay(s, vdd, temp)
    return s, vdd, temp, k, v8


def run(main, name):
    """Run a bench's main(): a failed simulation or a figure that can't be computed exits with
    status 1 and its reason, so signoff counts the run as failed, never as a pass."""
    try:
        main()
    except (SpiceError, ValueError) as e:
        print(f"{name}: {e}", file=sys.stderr)
        sys.exit(1)


def report(**figures):
    """Print figures as signoff reads them: 'name = number'."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


# --- The 5 MHz update: SAMPLE (PHI) falls at the update's start, the code changes 5 ns later,
# the node settles for 100 ns, then PHI is high for the last 100 ns.
T_UPDATE = 200e-9
T_CODE = 5e-9
T_SETTLE = 100e-9
T_FIRST = 20e-9      # start of update 0


def update_start(n):
    return T_FIRST + n * T_UPDATE


def update_waves(codes):
    """Pin waveforms for a sequence of updates, one code each."""
    waves = {p: [] for p in PINS}
    for n, c in enumerate(codes):
        t = update_start(n)
        waves["phi"] += [(t, 0), (t + T_SETTLE, 1)]
        for k in range(8):
            waves[f"d{k}"].append((t + T_CODE, (c >> k) & 1))
    return waves


def transient(s, tstop, names, filename, tmax=2e-9):
    """One transient from the operating point at t = 0 (gear: no trapezoidal ringing on the
    held node); returns the vectors' columns after time. Only `names` and v(iref) (which the
    benches read at t = 0) are kept: every node of the circuit would take up to 1.1 GB. KLU
    solves the matrix: settle, droop and fs printed the same figures to 5 digits as with the
    default solver, in 15-35% less time (runs/benches.md)."""
    s.save(list(dict.fromkeys(list(names) + ["v(iref)"])))
    s.cmd("option method=gear klu")
    s.cmd(f"tran 0.1n {tstop:.5e} 0 {tmax:.3e}")
    data = s.waves(names, filename)
    s.unsave()
    if data[-1, 0] < tstop * (1 - 1e-6):
        raise SpiceError(f"the transient stopped at {data[-1, 0]:.4e} s of {tstop:.4e} s")
    return data
