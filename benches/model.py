"""model: the real-number model (model/tdac_model.sv) against the transistors, all 256 codes, at 5 MHz.

Row: model (tt). Prints max_err_lsb (worst abs(model - transistors) of the held level over the 256
codes, in the LSB of tools/measure.py), peak_code (the code where it is worst) and trim_code (the
tester's pick, which the block fixture and every segment must agree on; the model runs at it).

Three parts, each its own process in its own folder under $SIGNOFF_DIR, at most JOBS at once:
- params: the blocks (tdac_ref, tdac_drv, tdac_array, tdac_load, tdac_sh, tdac_mux) in one ngspice
  session, wired by this bench as tdac_core wires them, with an ammeter (0 V source) between the
  array and the DAC node and bench sources that can force the node and VHOLD. The tester's trim is
  replayed first (benches/tdac_bench.py), then every parameter of the model is measured at the
  run's corner (see measure_params) and written to tdac_model.params, which is copied to
  $SIGNOFF_DIR. No circuit number is typed in: the wire loads outside the array are read from
  spice/tdac_core.sp.
- seg0..seg7: the transistors, tdac_core through its D pins and PHI (1 kOhm, 0.5 ns edges,
  comparator and pad loads of benches/tdac_bench.py), one single-thread ngspice run a segment of
  32 codes. Each replays the tester, starts at the operating point of the code before the segment
  (PHI high, so C_H holds that level), runs that code's update as a lead-in, then the segment's 32
  updates and the hold phase of the next code's update. The held level of each code is VHOLD 95 ns
  into the next update's hold, the last moment the comparator decides on it (as benches/whole.py).
- the model: Icarus (iverilog -g2012, vvp) runs model/tdac_model.sv on tdac_model.params through
  benches/tdac_model_tb.sv, the same 256 updates from the steady state of code 0, and prints each
  held level read at the same moment.
The block runs see the blocks, never tdac_core's wiring: a slip in the top's wiring (the planted
fault bits_crossed) shows only as a disagreement between model and transistors. The ramp moves
each sample phase by one LSB; benches/model_steps.py runs the same parts on full-scale and
major-carry steps.
"""
import os
import shutil
import subprocess
import sys
import threading

import numpy as np

from tdac_bench import (ac_point, alter_pwl, circuit, code_levels, corner, CORE, env, fast_ops,
                        PINS, replay, report, ROOT, run, Session, set_override, set_trim, SpiceError,
                        T_SETTLE, transient, update_start, update_waves)
from tools import model_fit as mf
from tools.measure import samples_at

# Processes side by side: the parameter session and the 8 segments. 8 fits CI's 8 cores (the plan
# gives the bench <= 10 minutes wall); TDAC_MODEL_JOBS lowers it on a shared machine (3 while
# designing).
JOBS = int(os.environ.get("TDAC_MODEL_JOBS", "8"))
SEG_CODES = 32
SEGMENTS = 256 // SEG_CODES

MODEL = os.path.join(ROOT, "model", "tdac_model.sv")
TESTBENCH = os.path.join(ROOT, "benches", "tdac_model_tb.sv")

# The whole run: code 0's steady state, then codes 0..255, then 255 once more, whose hold phase
# holds code 255's level. Update n + 1 carries code n; its held level is read in update n + 2.
SEQUENCE = [0] + list(range(256)) + [255]
T_READ = T_SETTLE - 5e-9   # into the hold phase of the next update


# --- the transistors: one segment ---
def segment_codes(seg):
    """The lead-in code, the segment's 32 codes and the next code (whose hold reads the last)."""
    first = seg * SEG_CODES
    return SEQUENCE[first:first + SEG_CODES + 2]


def run_codes(codes, title):
    """The transistors through `codes` (lead-in, the codes read, the code whose hold reads the
    last): writes held.txt in $SIGNOFF_DIR, a line a code read."""
    waves = update_waves(codes)
    vdd, temp = corner()
    s = Session(title, circuit(vdd, waves), includes=CORE)
    try:
        k, v8 = replay(s, vdd, temp)
        # start at the lead-in code's operating point with the switch closed
        lead = codes[0]
        for b in range(8):
            alter_pwl(s, f"vwd{b}", waves[f"d{b}"], vdd, start=(lead >> b) & 1)
        alter_pwl(s, "vwphi", waves["phi"], vdd, start=1)
        t_stop = update_start(len(codes) - 1) + T_READ + 2e-9
        data = transient(s, t_stop, ["v(vhold)", "v(xcore.iout)"], "segment.txt")
    finally:
        s.close()
    reads = [update_start(n + 1) + T_READ for n in range(1, len(codes) - 1)]
    held = samples_at(data[:, 0], data[:, 1], reads)
    node = samples_at(data[:, 0], data[:, 2], [update_start(n + 1) - 1e-9
                                            for n in range(1, len(codes) - 1)])
    with open(os.path.join(env("SIGNOFF_DIR"), "held.txt"), "w") as f:
        f.write(f"# {title}: trim {k}, tester reading {v8!r} V; code, held level (V), "
                "DAC node at the end of its sample phase (V)\n")
        for c, h, v in zip(codes[1:-1], held, node):
            f.write(f"{c} {float(h)!r} {float(v)!r}\n")
    report(trim_code=k, v_atest_trim8=v8)


def run_segment(seg):
    run_codes(segment_codes(seg), f"model segment {seg}")


# --- the blocks: every parameter of the model ---
def fixture(vdd):
    """The blocks wired as tdac_core wires them, with the bench's sources at the DAC node."""
    dut = ["Xref vdd 0 iref t0 t1 t2 t3 vbp vbc tdac_ref",
           "Xdrv vdd 0 " + " ".join(f"d{k}" for k in range(8)) + " "
           + " ".join(f"sw{k}" for k in range(8)) + " " + " ".join(f"swb{k}" for k in range(8))
           + " tdac_drv",
           "Xarr vdd 0 vbp vbc " + " ".join(f"sw{k}" for k in range(8)) + " "
           + " ".join(f"swb{k}" for k in range(8)) + " ia tdac_array",
           "* ammeter: the array's current into the DAC node",
           "Vam ia iout 0",
           "Xload iout 0 tdac_load",
           "Xsh vdd 0 iout phi vhold tdac_sh",
           "Xmux vdd 0 iout muxen atest tdac_mux",
           "* wire loads outside the array, as spice/tdac_core.sp estimates them",
           *core_wire_loads(),
           "* forces of the DAC node and VHOLD: open (1e15 Ohm) until a measurement closes them",
           "Vfn fn 0 0.5", "Rfn fn iout 1e15", "Vfh fh 0 0.5", "Rfh fh vhold 1e15",
           "* AC probes (1 A; each measurement sets the magnitudes it uses)",
           "Ian 0 iout dc 0 ac 0", "Iah 0 vhold dc 0 ac 0", "Iaa 0 atest dc 0 ac 0"]
    return circuit(vdd, dut="\n".join(dut))


def core_wire_loads():
    """tdac_core's CW* capacitor lines, on this fixture's node names (VSS is ground)."""
    out = []
    with open(CORE[0]) as f:
        for line in f:
            w = line.split()
            if w and w[0].upper().startswith("CW"):
                if len(w) != 4:
                    raise SpiceError(f"unexpected wire load line in {CORE[0]}: {line.strip()}")
                nodes = ["0" if n.upper() == "VSS" else n.lower() for n in w[1:3]]
                out.append(f"{w[0]} {nodes[0]} {nodes[1]} {w[3]}")
    if not any(l.split()[1] == "iout" for l in out):
        raise SpiceError(f"no wire load on IOUT found in {CORE[0]}")
    return out


def dc_sweep(s, source, start, stop, step, names, filename):
    s.save(names)
    s.cmd(f"dc {source} {start!r} {stop!r} {step!r}")
    data = s.waves(names, filename)
    s.unsave()
    return data


def set_ac(s, ian=0, iah=0, iaa=0):
    for src, mag in (("ian", ian), ("iah", iah), ("iaa", iaa)):
        s.cmd(f"alter @{src}[acmag] = {mag}")


def force(s, node_ohm, hold_ohm):
    s.cmd(f"alter rfn = {node_ohm!r}")
    s.cmd(f"alter rfh = {hold_ohm!r}")


CLOSED = 1e-3     # a force's series resistance when closed (Ohm)
OPEN = 1e15
SOFT = 1e9        # holds VHOLD's DC level while the switch is open, 3e-5 of C_H's admittance
                  # at F_C
V_LEVELS = [0.25, 0.5, 0.75, 1.0]   # DAC node levels of the bit currents and the load (V)
V_REF = 0.5
F_C = 10e6        # capacitances: the admittance's imaginary part is C's alone at any frequency;
                  # 10 MHz keeps it far above the conductances' (2 pi f C ~ 30 uS for 0.5 pF)
F_R = 1e3         # resistances: far below every pole
# The DAC node's capacitance at the knots (mf.NODE_KNOTS), and between them to check the law. It
# bends with the code (an on bit's switch hides its common node near saturation, shows it in
# triode), so neither a line in the units on nor per-bit terms hold (doc/failures.md).
C_CHECKS = [16, 127, 144, 191, 208, 240, 254]
# eight levels over the range: the pedestal bends with the level (the nfet and pfet halves' charges
# trade places), so the model's line is fitted over all of it
PED_CODES = [16, 48, 80, 112, 144, 176, 208, 240]
T_PED = 300e-9    # one pedestal level: PHI high from 20 ns to 250 ns, read 1 ns before and 25 ns
                  # after it falls


def measure_bits(s, vdd):
    """Each bit's current at v_ref and its output conductance (each bit alone into the forced
    node, at V_LEVELS, less the code-0 current), and the load's resistance."""
    p, note = {"v_ref": V_REF}, []
    force(s, CLOSED, OPEN)
    step = V_LEVELS[1] - V_LEVELS[0]
    base = None
    for code in [0] + [1 << b for b in range(8)]:
        set_override(s, code_levels(code, vdd))
        d = dc_sweep(s, "vfn", V_LEVELS[0], V_LEVELS[-1], step, ["i(vam)", "i(vfn)"],
                     f"bits_{code}.txt")
        v, i_arr = d[:, 0], d[:, 1]
        if code == 0:
            base = i_arr
            i_load = i_arr - d[:, 2]  # array plus force into the node: the load's current
            p["r_load"] = mf.chord_resistance(v, i_load)
            note.append("r_load chords (Ohm) at " + ", ".join(
                f"{x:g} V: {r:.2f}" for x, r in zip(v, v / i_load)))
            note.append("code 0 array current (A) at " + ", ".join(
                f"{x:g} V: {c:.3e}" for x, c in zip(v, i_arr)))
            continue
        b = code.bit_length() - 1
        i_ref, g, resid = mf.line_fit(v, i_arr - base, V_REF)
        p[f"i_bit{b}"], p[f"g_bit{b}"] = i_ref, g
        note.append(f"bit {b}: largest residual of the line {resid:.3e} A")
    return p, note


def measure_params(s, vdd, k):
    p, note = measure_bits(s, vdd)
    p["trim_code"] = k
    # trim gains: full scale at v_ref, each trim code, back to the tester's pick after
    s.cmd(f"alter vfn dc = {V_REF!r}")
    set_override(s, code_levels(255, vdd))
    fs = []
    for t in range(16):
        set_trim(s, t, vdd)
        s.cmd("op")
        fs.append(s.value("i(vam)"))
    set_trim(s, k, vdd)
    for t, g in enumerate(mf.gains(fs, 8)):
        p[f"gain_trim{t}"] = g
    # r_on and r_mux: node forced, switch and mux closed, 1 A AC into VHOLD and ATEST
    set_ac(s, iah=1, iaa=1)
    ron, rmux = [], []
    set_override(s, code_levels(0, vdd, phi=1, muxen=1))
    for lvl in V_LEVELS:
        s.cmd(f"alter vfn dc = {lvl!r}")
        zh, za = ac_point(s, F_R, ["v(vhold)", "v(atest)"])
        ron.append(zh.real)
        rmux.append(za.real)
    p["r_on"], p["r_mux"] = float(np.mean(ron)), float(np.mean(rmux))
    note.append("r_on (Ohm) at " + ", ".join(f"{x:g} V: {r:.1f}" for x, r in zip(V_LEVELS, ron)))
    note.append("r_mux (Ohm) at " + ", ".join(f"{x:g} V: {r:.1f}" for x, r in zip(V_LEVELS, rmux)))
    # capacitances: node free, switch and mux open, VHOLD held at v_ref through SOFT; one probe
    # at a time
    force(s, OPEN, SOFT)
    s.cmd(f"alter vfh dc = {V_REF!r}")
    caps = {}
    for code in mf.NODE_KNOTS + C_CHECKS:
        set_override(s, code_levels(code, vdd))
        set_ac(s, ian=1)
        caps[code] = mf.capacitance(ac_point(s, F_C, ["v(iout)"])[0], F_C)
    for n in mf.NODE_KNOTS:
        p[f"c_node{n}"] = caps[n]
    dev, at = mf.node_cap_deviation(p, C_CHECKS, [caps[c] for c in C_CHECKS])
    note.append("DAC node capacitance (F) at codes " + ", ".join(
        f"{c}: {x:.4e}" for c, x in caps.items()))
    note.append(f"the law between its knots: largest deviation {dev:.3e} F at code {at}")
    set_override(s, code_levels(128, vdd))
    set_ac(s, iah=1)
    p["c_h"] = mf.capacitance(ac_point(s, F_C, ["v(vhold)"])[0], F_C)
    set_ac(s, iaa=1)
    p["c_pad"] = mf.capacitance(ac_point(s, F_C, ["v(atest)"])[0], F_C)
    set_ac(s)
    # leakage into C_H while held: node and VHOLD forced, switch open
    force(s, CLOSED, CLOSED)
    set_override(s, code_levels(0, vdd))
    vd, vh, il = [], [], []
    for lvl in (V_LEVELS[0], V_LEVELS[-1]):
        s.cmd(f"alter vfn dc = {lvl!r}")
        d = dc_sweep(s, "vfh", 0.0, 1.0, 0.25, ["i(vfh)"], f"leak_{lvl}.txt")
        vd += [lvl] * len(d)
        vh += list(d[:, 0])
        il += list(d[:, 1])   # into vfh's + node from VHOLD: what would charge C_H
    p["leak_a"], p["leak_b"] = mf.leak_fit(vd, vh, il)
    # pedestal: the blocks in a transient, each level's code steady, PHI falls, VHOLD before and
    # after
    force(s, OPEN, OPEN)
    set_override(s, {})
    waves = {q: [] for q in PINS}
    for n, code in enumerate(PED_CODES):
        t0 = n * T_PED
        if n:
            waves["phi"].append((t0 + 20e-9, 1))
            for b in range(8):
                waves[f"d{b}"].append((t0 + 5e-9, (code >> b) & 1))
        waves["phi"].append((t0 + 250e-9, 0))
    for q in PINS:
        start = (PED_CODES[0] >> int(q[1])) & 1 if q.startswith("d") else int(q == "phi")
        alter_pwl(s, f"vw{q}", waves[q], vdd, start=start)
    falls = [n * T_PED + 250e-9 for n in range(len(PED_CODES))]
    data = transient(s, falls[-1] + 30e-9, ["v(vhold)"], "pedestal.txt")
    pre = samples_at(data[:, 0], data[:, 1], [t - 1e-9 for t in falls])
    post = samples_at(data[:, 0], data[:, 1], [t + 25e-9 for t in falls])
    p["ped_a"], p["ped_b"] = mf.pedestal_fit(pre, post)
    note.append("pedestal (V) at " + ", ".join(f"{a:.4f} V: {b - a:.3e}" for a, b in zip(pre, post)))
    return p, note


def run_params():
    vdd, temp = corner()
    s = Session("model parameters", fixture(vdd))
    try:
        fast_ops(s)   # ~80 operating points and DC points (tdac_bench.OP_OPTIONS)
        k, v8 = replay(s, vdd, temp)
        p, note = measure_params(s, vdd, k)
    finally:
        s.close()
    head = [f"tdac_model parameters: written by benches/model.py from block runs at corner "
            f"{os.environ.get('SIGNOFF_CORNER', '?')} ({vdd} V, {temp} C), seed "
            f"{os.environ.get('SIGNOFF_SEED') or 'none'}; trim {k} from the tester's reading "
            f"{v8!r} V", *note]
    mf.write_params(os.path.join(env("SIGNOFF_DIR"), "tdac_model.params"), p, head)
    report(trim_code=k, v_atest_trim8=v8)


def run_bits():
    """The part `bits` (bench model_bits, for `make model-mc`): one die's bit currents, output
    conductances and load at the run's corner and sample, trimmed as the tester trims it."""
    vdd, temp = corner()
    s = Session("model bits", fixture(vdd))
    try:
        fast_ops(s)   # 37 operating points and DC points (tdac_bench.OP_OPTIONS)
        k, v8 = replay(s, vdd, temp)
        p, note = measure_bits(s, vdd)
    finally:
        s.close()
    p["trim_code"] = k
    mf.write_params(os.path.join(env("SIGNOFF_DIR"), "bits.params"), p,
                    [f"benches/model.py bits: corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed "
                     f"{os.environ.get('SIGNOFF_SEED') or 'none'}, trim {k}", *note], mf.BIT_NAMES)
    report(trim_code=k, v_atest_trim8=v8, i_fs_ua=1e6 * sum(p[f"i_bit{b}"] for b in range(8)))


# --- the model in Icarus ---
def run_model(params, folder, trim, codes):
    """The model through `codes` (benches/tdac_model_tb.sv: lead-in 0 first): its held levels in
    update order, one for each of codes[1:-1]."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SpiceError(f"{tool} is not on PATH")
    exe = os.path.join(folder, "tdac_model.vvp")
    plan = os.path.join(folder, "codes.txt")
    with open(plan, "w") as f:
        f.write("".join(f"{int(c)}\n" for c in codes))
    build = subprocess.run(["iverilog", "-g2012", "-o", exe, MODEL, TESTBENCH],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise SpiceError(f"iverilog failed: {build.stderr.strip()}")
    sim = subprocess.run(["vvp", "-n", exe, f"+params={params}", f"+trim={trim}",
                          f"+codes={plan}"], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "vvp.log"), "w") as f:
        f.write(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise SpiceError(f"the model's run failed (status {sim.returncode}): "
                         f"{(sim.stdout + sim.stderr).strip()[-400:]}")
    return mf.parse_model_run(sim.stdout, codes)


# --- the bench ---
def run_parts(parts, script=__file__, jobs=JOBS):
    """Each part `python3 SCRIPT PART` in its own folder under $SIGNOFF_DIR, `jobs` at a time;
    returns {part: folder}. Any part that fails fails the bench."""
    top = env("SIGNOFF_DIR")
    folders = {p: os.path.join(top, p) for p in parts}
    failed = []
    todo = list(parts)
    lock = threading.Lock()

    def worker():
        while True:
            with lock:
                if not todo:
                    return
                part = todo.pop(0)
            os.makedirs(folders[part], exist_ok=True)
            with open(os.path.join(folders[part], "part.log"), "w") as log:
                rc = subprocess.run([sys.executable, os.path.abspath(script), part],
                                    env={**os.environ, "SIGNOFF_DIR": folders[part]},
                                    stdout=log, stderr=subprocess.STDOUT, cwd=ROOT).returncode
            if rc != 0:
                with lock:
                    failed.append(part)

    if not 1 <= jobs <= 8:
        raise SpiceError(f"TDAC_MODEL_JOBS must be 1..8, got {jobs}")
    threads = [threading.Thread(target=worker) for _ in range(jobs)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    if failed:
        raise SpiceError("failed: " + ", ".join(f"{p} (see {folders[p]}/part.log)" for p in failed))
    return folders


def main():
    folders = run_parts(["params"] + [f"seg{n}" for n in range(SEGMENTS)])
    top = env("SIGNOFF_DIR")
    params = os.path.join(top, "tdac_model.params")
    shutil.copy(os.path.join(folders["params"], "tdac_model.params"), params)
    trans = np.full(256, np.nan)
    trims = {int(mf.read_params(params)["trim_code"])}
    for n in range(SEGMENTS):
        seg = mf.read_segment(os.path.join(folders[f"seg{n}"], "held.txt"))
        trims.add(seg["trim"])
        for c, h in zip(seg["codes"], seg["held"]):
            trans[c] = h
    if len(trims) != 1:
        raise SpiceError(f"the tester's pick differs between the block fixture and the segments: "
                         f"{sorted(trims)}")
    trim = trims.pop()
    model = run_model(params, top, trim, SEQUENCE)
    err, code = mf.max_err_lsb(model, trans)
    with open(os.path.join(top, "held.csv"), "w") as f:
        f.write("code,model_v,transistors_v,err_lsb\n")
        for c in range(256):
            f.write(f"{c},{model[c]:.9f},{trans[c]:.9f},{(model[c] - trans[c]) / mf.LSB_V:.5f}\n")
    report(max_err_lsb=err, peak_code=code, trim_code=trim)


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "bits":
        run(run_bits, "model bits")
    elif len(sys.argv) > 1 and sys.argv[1] == "params":
        run(run_params, "model params")
    elif len(sys.argv) > 1 and sys.argv[1].startswith("seg"):
        run(lambda: run_segment(int(sys.argv[1][3:])), f"model {sys.argv[1]}")
    else:
        run(main, "model")
