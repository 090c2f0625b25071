"""sweep: DNL and INL of the static transfer, all 256 codes, on a trimmed die.

Rows: dnl, dnl_stretch, inl (30 fixed-seed dies at each corner) and the project row sweep_static
(tt). Prints dnl_lsb and inl_lsb (endpoint, magnitudes), trim_code, v_atest_trim8, and at code 255
v_iout_255, v_vbp, v_vbc and v_iref; at tt also static_check_uv. (An MSB unit's Vds - Vdsat and
common node, design-review R2, are printed by the bias deck, benches/bias.sp: the sweep probes
nothing inside the array, so it runs as well on a flat extracted tdac_array.)

The circuit is tdac_core with the bench's drives and loads (benches/tdac_bench.py): D0..D7 through
tdac_drv, every pin through 1 kOhm with 0.5 ns edges, the comparator pair on VHOLD, pad, cable and
tester on ATEST. One session a die: the tester's replay first, then the sweep at the run's corner
with the picked trim, the sample switch open and the mux off, as the node is while it settles in
normal mode (C_H or the 12 pF pad on the node would only slow it down: doc/failures.md).

The codes step up in a transient, one every HOLD = 100 ns, each read 1 ns before the next edge.
A code that turns units on settles slowly near full scale: each unit's common node rises by ~0.5 V
on its own 0.39 uA. Against this 100 ns sweep (tt, no mismatch), 50 ns holds read codes 160-255
up to 1.1 mV off, and a Gray-code order with 20-120 ns holds up to 4.2 mV off; the 100 ns sweep
read codes 0, 127 and 128 within 2.2 uV of their operating points. The transient keeps four node
voltages and uses KLU. At tt the bench also solves independent operating points at codes 0, 127,
128 and 255 and prints static_check_uv, the largest difference between the sweep and them
(project row sweep_static, <= 195 uV = 0.05 LSB). A DC sweep that converged at every point would
take ~7 Newton iterations a code against ~130 here, but ngspice falls into gmin stepping at its
points (doc/failures.md, "Sweep, convergence and CI time").

main(includes=()): includes are extra SPICE files that the session reads after $SIGNOFF_NETLIST,
such as the other blocks' schematics when the netlist holds the drawn array alone. From the
command line, each argument is such a file (a path from the project's root): signoff/tdac.toml
runs the 30-die rows with the array's schematic this way (signoff/pending says why).
"""
import os
import sys

from tdac_bench import env, PINS, report, ROOT, run, set_override, start, SpiceError
from tools.measure import dnl_inl, samples_at

HOLD = 100e-9             # time at each code (s)
TMAX = 10e-9              # largest timestep
READ_BEFORE = 1e-9        # a code is read this long before the next edge
CHECK = (0, 127, 128, 255)  # codes also solved as operating points (tt)
OPTIONS = ("klu", "noinit")
ORDER = list(range(256))  # ORDER[n] is the code held n-th


def waves():
    """D0..D7 for the sequence: code ORDER[n] from n * HOLD (code 0 from t = 0)."""
    w = {p: [] for p in PINS}
    for n, code in enumerate(ORDER[1:], start=1):
        for k in range(8):
            w[f"d{k}"].append((n * HOLD, (code >> k) & 1))
    return w


def read_times():
    """Reading time of each code 0..255."""
    t = [0.0] * 256
    for n, code in enumerate(ORDER):
        t[code] = (n + 1) * HOLD - READ_BEFORE
    return t


def main(includes=()):
    at_tt = env("SIGNOFF_CORNER") == "tt"  # the row sweep_static is at tt only
    s, vdd, temp, k, v8 = start("sweep", waves=waves(), includes=includes, options=OPTIONS)
    try:
        ops = {}
        if at_tt:
            for c in CHECK:
                set_override(s, {f"d{b}": vdd * ((c >> b) & 1) for b in range(8)})
                s.cmd("op")
                ops[c] = s.value("v(xcore.iout)")
            set_override(s, {})
        names = ["v(xcore.iout)", "v(xcore.vbp)", "v(xcore.vbc)", "v(iref)"]
        s.save(names)
        s.cmd("option method=gear")
        tstop = 256 * HOLD
        s.cmd(f"tran 1n {tstop:.5e} 0 {TMAX:.3e}")
        data = s.waves(names, "sweep.txt")
    finally:
        s.close()
    t = data[:, 0]
    if t[-1] < tstop * (1 - 1e-6):
        raise SpiceError(f"the transient stopped at {t[-1]:.4e} s of {tstop:.4e} s")
    times = read_times()
    v = samples_at(t, data[:, 1], times)
    at255 = [samples_at(t, data[:, j], [times[255]])[0] for j in (2, 3, 4)]
    dnl, inl, _, _ = dnl_inl(v)
    figures = dict(dnl_lsb=dnl, inl_lsb=inl)
    if at_tt:
        figures["static_check_uv"] = max(abs(v[c] - ops[c]) for c in CHECK) * 1e6
    report(**figures, trim_code=k, v_atest_trim8=v8, v_iout_255=v[255], v_vbp=at255[0],
           v_vbc=at255[1], v_iref=at255[2])


if __name__ == "__main__":
    run(lambda: main(includes=[os.path.join(ROOT, p) for p in sys.argv[1:]]), "sweep")
