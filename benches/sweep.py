"""sweep: DNL and INL of the static transfer, all 256 codes, on a trimmed die.

Rows: dnl, dnl_stretch, inl (30 fixed-seed dies at each corner) and, through array_sweep.py,
array_dnl. Prints dnl_lsb and inl_lsb (endpoint, magnitudes), static_check_uv, trim_code, v_iref,
and the operating point at code 255 that design-review finding R2 asks for: v_iout_255, v_vbp,
v_vbc, and for bit 7 a unit source's and the cascode's Vds - Vdsat (on the extracted array,
which has no device names, their Vsd) and the switch's common node over IOUT.

Two circuits, one method:
- gate tables (sweep, the rows' "array and load"): tdac_ref, tdac_array, tdac_load, tdac_sh with
  the comparator pair and tdac_mux with the pad and tester on ATEST; each switch gate is a bench
  source that follows the code as a piecewise-linear table of one voltage, through 1 kOhm. At whole
  codes the gates sit on the rails; between codes the incoming switch turns on before the
  outgoing one turns off.
- drivers (array_sweep): tdac_core as every other bench has it (tdac_bench.circuit: drivers, wire
  loads, pins through 1 kOhm); D0..D7 follow the code, each moving over 6 ns of a 10 ns code step.
The sample switch is open and the mux off, as in normal mode while the node settles.

The method is a pseudo-transient continuation from one operating point to the next, not a time
response (doc/failures.md, item 41): each code is held 4 us and solved in backward Euler steps of
up to 1 us with truncation-error control off, which damp the node's settling (~10 ns), its
overshoot and the bias lines' recovery to the DC solution; the level is read at a timestep that
falls on a corner of the code source. With the gate tables the code rises as a ramp with a corner
at every whole code and the gates move in the first tenth of each code (~23 Newton iterations a
code at tt); through the drivers the code steps in 10 ns and is read just before its next step
(~56 a code). Branch currents converge to 100 pA, as in every other transient of the project
(tdac_bench.TRAN_ABSTOL). A DC sweep, in the kit's compatibility mode, solves each point from
scratch (items 20, 55). After code 255 the sweep steps back to code 0: static_check_uv, the largest
difference from operating points, compares that last reading with the transient's own operating
point at t = 0 (code 0), and the readings at 127, 128 and 255 with an operating point each. Every
operating point of the session goes straight to dynamic gmin stepping with a factor of 3 a step
(noopiter, gminfactor=3: 110-260 Newton iterations in place of up to ~420, the same solution;
item 55). The levels go to levels.txt in the run folder (the datasheet's DNL plot).
One session a die: the tester's replay first (benches/tdac_bench.py), then the sweep.
"""
import os

import numpy as np

import tdac_bench
from tdac_bench import (argv_includes, env, array_is_drawn, COMPARATOR_AND_PAD, CORE, corner,
                        fast_ops, MSB_C, MSB_CAS, MSB_SRC, MSB_X, replay, report, run, Session,
                        SpiceError, supply_lines, TRAN_ABSTOL)
from tools.measure import dnl_inl, samples_at

HOLD = 4e-6                              # time at each code (s)
STEP = 1e-6                              # largest timestep (s): HOLD/4, no rejected steps at tt
EDGE = (0.02, 0.06, 0.10)                # gate moves, in codes after the whole code (docstring)
D_STEP = 10e-9                           # drivers: the code's step from one code to the next (s)
D_EDGE = (0.2, 0.8)                      # drivers: D moves over this part of the step
CHECK = (0, 127, 128, 255)               # codes checked against operating points
ORDER = list(range(256)) + [0]           # the sweep's codes: 0..255, then back to 0 for the check


def gate_table(k, on):
    """(position, level 0..1) corners of SWk (on=False) or SWBk (on=True) along ORDER: at position
    i the gates hold code ORDER[i]. Bit k switches on: SW falls over +0.02..+0.06, then SWB rises
    over +0.06..+0.10; switching off, SWB falls first and SW rises after, so at mid-step both
    switches are on."""
    e1, e2, e3 = EDGE
    pts = []
    for i, c in enumerate(ORDER):
        b = (c >> k) & 1
        level = b if on else 1 - b
        pts.append((i, level))
        if i == len(ORDER) - 1:
            break
        nb = (ORDER[i + 1] >> k) & 1
        if nb == b:
            continue
        falling_first = (b == 0) != on   # the gate that turns its switch on moves first
        nl = nb if on else 1 - nb
        if falling_first:
            pts += [(i + e1, level), (i + e2, nl)]
        else:
            pts += [(i + e2, level), (i + e3, nl)]
    return pts


def circuit(vdd):
    ramp = " ".join(f"{i * HOLD:.6e} {i}" for i in range(len(ORDER)))
    lines = supply_lines(vdd) + ["Iref vdd iref 10u", "Rref iref 0 100meg",
                                 f"Vcode code 0 DC 0 PWL({ramp})"]
    for b in range(4):
        lines += [f"Vt{b} t{b}s 0 0", f"Rt{b} t{b}s t{b} 1k"]
    sw, swb = [], []
    for k in range(8):
        for name, on in ((f"sw{k}", False), (f"swb{k}", True)):
            table = ", ".join(f"{c:g}, {v:g}" for c, v in gate_table(k, on))
            lines += [f"B{name} {name}s 0 V = v(vdd)*pwl(v(code), {table})",
                      f"R{name} {name}s {name} 1k"]
        sw.append(f"sw{k}")
        swb.append(f"swb{k}")
    lines += ["Vphi phis 0 0", "Rphi phis phi 1k", "Vmuxen muxens 0 0", "Rmuxen muxens muxen 1k",
              "Xref vdd 0 iref t0 t1 t2 t3 vbp vbc tdac_ref",
              f"Xarr vdd 0 vbp vbc {' '.join(sw)} {' '.join(swb)} iout tdac_array",
              "Xload iout 0 tdac_load",
              "Xsh vdd 0 iout phi vhold tdac_sh",
              "Xmux vdd 0 iout muxen atest tdac_mux"]
    return "\n".join(lines) + "\n" + COMPARATOR_AND_PAD


def d_table(k):
    """(position, level 0..1) corners of Dk along ORDER: bit k of the code at each position, moving
    over D_EDGE of each step where it changes."""
    e1, e2 = D_EDGE
    pts = []
    for i, c in enumerate(ORDER):
        b = (c >> k) & 1
        pts.append((i, b))
        if i < len(ORDER) - 1 and (ORDER[i + 1] >> k) & 1 != b:
            pts += [(i + e1, b), (i + e2, 1 - b)]
    return pts


def core_circuit(vdd):
    """tdac_core with tdac_bench's drives and loads; D0..D7 from the code (a step every HOLD)."""
    n = len(ORDER)
    steps = " ".join(f"{i * HOLD:.9e} {i - 1} {i * HOLD + D_STEP:.9e} {i}" for i in range(1, n))
    drives = {f"d{k}": "v(vdd)*pwl(v(code), " + ", ".join(f"{c:g}, {v:g}" for c, v in d_table(k))
              + ")" for k in range(8)}
    return (tdac_bench.circuit(vdd, drives=drives)
            + f"\nVcode code 0 DC 0 PWL(0 0 {steps} {n * HOLD:.9e} {n - 1})\n")


def tester_state(s, vdd):
    s.alter_dc("vcode", 255)
    s.alter_dc("vphi", vdd)
    s.alter_dc("vmuxen", vdd)


def run_state(s, vdd):
    s.alter_dc("vphi", 0)      # sample switch open, as while the node settles in an update
    s.alter_dc("vmuxen", 0)    # mux off: normal mode


def msb_op(s, flat, top=""):
    """R2's operating point of bit 7 at code 255. On the schematic: a unit source's and the bit's
    cascode's Vds - Vdsat and the common node over IOUT. On the extracted array there are no
    device names to read Vdsat from, so the bench prints the source's and the cascode's Vsd."""
    x, c = f"{top}{MSB_X}", f"{top}{MSB_C}"
    if flat:
        return {"msb_src_vsd_v": s.value(f"v(vdd)-v({x})"),
                "msb_cas_vsd_v": s.value(f"v({x})-v({c})"),
                "msb_common_over_out_v": s.value(f"v({c})-v({top}iout)")}
    return {
        "msb_src_margin_v": s.value(
            f"v(vdd)-v({x})-@m.{top}{MSB_SRC}.msky130_fd_pr__pfet_01v8[vdsat]"),
        "msb_cas_margin_v": s.value(
            f"v({x})-v({c})-@m.{top}{MSB_CAS}.msky130_fd_pr__pfet_01v8_lvt[vdsat]"),
        "msb_common_over_out_v": s.value(f"v({c})-v({top}iout)")}


def nearest_gap(t, times):
    """The largest distance from one of times to the nearest of the timesteps t."""
    i = np.clip(np.searchsorted(t, times), 1, len(t) - 1)
    return float(np.minimum(np.abs(t[i] - times), np.abs(t[i - 1] - times)).max())


def read_times(drivers):
    """The time of each position of ORDER's reading: with the gate tables at its corner, i HOLD;
    through the drivers just before the next step, (i + 1) HOLD."""
    return (np.arange(len(ORDER)) + (1 if drivers else 0)) * HOLD


def static_check(readings, t0_op, ops):
    """The largest difference (V) between the sweep and operating points. readings: the level at
    each position of ORDER; t0_op: the transient's operating point at t = 0 (code 0); ops: code ->
    operating point for the other codes of CHECK. Code 0 is checked at its last position, after
    the step back from 255, so that no term compares the operating point at t = 0 with itself."""
    if len(readings) != len(ORDER):
        raise ValueError(f"{len(readings)} readings for {len(ORDER)} positions")
    last = {c: readings[i] for i, c in enumerate(ORDER)}   # the later reading where one repeats
    want = {**ops, 0: t0_op}
    missing = [c for c in CHECK if c not in want]
    if missing:
        raise ValueError(f"no operating point at codes {missing}")
    diffs = [abs(float(last[c]) - float(want[c])) for c in CHECK]
    if not np.all(np.isfinite(diffs)):
        raise ValueError(f"a reading or operating point is not finite: {diffs}")
    return max(diffs)


def main(includes=(), drivers=False):
    """includes: SPICE files that the session reads after $SIGNOFF_NETLIST (the other blocks'
    schematics, where the configuration lists the array alone). drivers: the circuit through
    tdac_core's drivers in place of the gate tables."""
    vdd, temp = corner()
    flat = array_is_drawn()
    if drivers:   # tdac_core's own pins: replay's default states
        top, text, states = "xcore.", core_circuit(vdd), ()
        includes = CORE + list(includes)
    else:
        top, text, states = "", circuit(vdd), (tester_state, run_state)
    s = Session("sweep", text, includes=includes)
    iout = f"v({top}iout)"
    try:
        fast_ops(s)
        k, v8 = replay(s, vdd, temp, *states)
        s.alter_dc("vcode", 255)
        s.cmd("op")
        op = {
            "v_iout_255": s.value(iout),
            "v_vbp": s.value(f"v({top}vbp)"),
            "v_vbc": s.value(f"v({top}vbc)"),
            **msb_op(s, flat, top),
            "v_iref": s.value("v(iref)"),
        }
        ops = {255: op["v_iout_255"]}
        for c in CHECK:
            if c not in ops and c != 0:   # code 0: the transient's own operating point
                s.alter_dc("vcode", c)
                s.cmd("op")
                ops[c] = s.value(iout)
        s.alter_dc("vcode", 0)
        s.save([iout])
        s.cmd("option method=gear maxord=1 trtol=1000")
        s.cmd(f"option abstol={TRAN_ABSTOL!r}")
        reads = read_times(drivers)
        s.cmd(f"tran 10n {reads[-1]:.9e} 0 {STEP:.4e}")
        data = s.waves([iout], "sweep.txt")
    finally:
        s.close()
    t = data[:, 0]
    if t[0] != 0 or t[-1] < reads[-1] * (1 - 1e-9):
        raise SpiceError(f"the transient ran {t[0]:.3e}..{t[-1]:.3e} s of 0..{reads[-1]:.3e} s")
    gap = nearest_gap(t, reads)
    if gap > 1e-6 * HOLD:
        raise SpiceError(f"a reading falls {gap:.3e} s from the nearest timestep")
    readings = samples_at(t, data[:, 1], np.minimum(reads, t[-1]))
    v = readings[:256]   # codes 0..255, the first time each is met
    check_uv = static_check(readings, data[0, 1], ops) * 1e6
    dnl, inl, _, _ = dnl_inl(v)
    with open(os.path.join(env("SIGNOFF_DIR"), "levels.txt"), "w") as f:
        f.write("# static level of IOUT at each code (V), read from the sweep\n"
                "code level\n")
        f.writelines(f"{c} {x:.9g}\n" for c, x in enumerate(v))
    report(dnl_lsb=dnl, inl_lsb=inl, static_check_uv=check_uv, trim_code=k, v_atest_trim8=v8, **op)


if __name__ == "__main__":
    run(lambda: main(includes=argv_includes()), "sweep")
