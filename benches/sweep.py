"""sweep: DNL and INL of the static transfer, all 256 codes, on a trimmed die.

Rows: dnl, dnl_stretch, inl (30 fixed-seed dies at each corner). Prints dnl_lsb and inl_lsb
(endpoint, magnitudes), trim_code, v_iref, and the operating point at code 255 that design-review
finding R2 asks for: v_iout_255, v_vbp, v_vbc, and for one MSB unit the source's and the cascode's
Vds - Vdsat (on the extracted array, which has no device names, their Vsd) and the switch's
common node over IOUT.

The circuit is the array and its load as the static code sweep sees them: tdac_ref, tdac_array
(its extraction), tdac_load, tdac_sh with the comparator pair, tdac_mux with the pad and tester on
ATEST. The replay closes the sample switch and turns the mux on; the sweep opens the switch and
turns the mux off, as in normal mode while the node settles. The bit drivers are left out (at DC
their outputs are the rails; signoff/pending: sweep-drivers): each switch gate is a bench source
that follows the code as a piecewise-linear table of one voltage, through 1 kOhm; at whole codes
the gates sit on the rails, and between codes the incoming switch turns on before the outgoing
one turns off.
The code steps once every 100 ns in a transient (the node settles in ~2 ns, the sources'
cascodes in ~3 ns), each code read 1 ns before the next step; a DC sweep falls into gmin
stepping (doc/failures.md, item 20). The operating points at codes 0, 127, 128 and 255 give
static_check_uv, the largest difference from the transient's readings. The levels go to
levels.txt in the run folder (the datasheet's DNL plot).
One session a die: the tester's replay first (benches/tdac_bench.py), then the sweep.
"""
import os

from tdac_bench import (argv_includes, env, array_is_drawn, COMPARATOR_AND_PAD, corner, MSB_FLAT,
                        replay, report, run, Session, SpiceError)
from tools.measure import dnl_inl, samples_at

MSB = "xarr.xb7.xa.xa.xa.xa.xa.xa.xa"   # one unit of bit 7
HOLD = 100e-9                            # time at each code (s)
RAMP = 1e-9                              # code source's move between codes (s)
CHECK = (0, 127, 128, 255)               # codes also solved as operating points


def gate_table(k, on):
    """(code, level 0..1) corners of SWk (on=False) or SWBk (on=True) against the code.
    Bit k switches on: SW falls over +0.1..+0.5, then SWB rises over +0.5..+0.9; switching off,
    SWB falls first and SW rises after, so at mid-step both switches are on."""
    pts = []
    for c in range(256):
        b = (c >> k) & 1
        level = b if on else 1 - b
        pts.append((c, level))
        if c == 255:
            break
        nb = ((c + 1) >> k) & 1
        if nb == b:
            continue
        falling_first = (b == 0) != on   # the gate that turns its switch on moves first
        nl = nb if on else 1 - nb
        if falling_first:
            pts += [(c + 0.1, level), (c + 0.5, nl)]
        else:
            pts += [(c + 0.5, level), (c + 0.9, nl)]
    return pts


def circuit(vdd):
    steps = " ".join(f"{c * HOLD:.5e} {c - 1} {c * HOLD + RAMP:.5e} {c}" for c in range(1, 256))
    lines = [f"Vsup vdd 0 {vdd!r}", "Iref vdd iref 10u", "Rref iref 0 100meg",
             f"Vcode code 0 DC 0 PWL(0 0 {steps})"]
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


def tester_state(s, vdd):
    s.alter_dc("vcode", 255)
    s.alter_dc("vphi", vdd)
    s.alter_dc("vmuxen", vdd)


def run_state(s, vdd):
    s.alter_dc("vphi", 0)      # sample switch open, as while the node settles in an update
    s.alter_dc("vmuxen", 0)    # mux off: normal mode


def msb_op(s, flat):
    """R2's operating point of one MSB unit at code 255. On the schematic: the source's and the
    cascode's Vds - Vdsat and the common node over IOUT. On the extracted array there are no
    device names to read Vdsat from, so the bench prints the source's and the cascode's Vsd."""
    if flat:
        x, c = f"xarr.{MSB_FLAT}_x", f"xarr.{MSB_FLAT}_c"
        return {"msb_src_vsd_v": s.value(f"v(vdd)-v({x})"),
                "msb_cas_vsd_v": s.value(f"v({x})-v({c})"),
                "msb_common_over_out_v": s.value(f"v({c})-v(iout)")}
    return {
        "msb_src_margin_v": s.value(
            f"v(vdd)-v({MSB}.x)-@m.{MSB}.xms.msky130_fd_pr__pfet_01v8[vdsat]"),
        "msb_cas_margin_v": s.value(
            f"v({MSB}.x)-v({MSB}.c)-@m.{MSB}.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]"),
        "msb_common_over_out_v": s.value(f"v({MSB}.c)-v(iout)")}


def main(includes=()):
    """includes: SPICE files that the session reads after $SIGNOFF_NETLIST (the other blocks'
    schematics, where the configuration lists the array alone)."""
    vdd, temp = corner()
    flat = array_is_drawn()
    s = Session("sweep", circuit(vdd), includes=includes)
    try:
        k, v8 = replay(s, vdd, temp, tester_state, run_state)
        s.alter_dc("vcode", 255)
        s.cmd("op")
        op = {
            "v_iout_255": s.value("v(iout)"),
            "v_vbp": s.value("v(vbp)"),
            "v_vbc": s.value("v(vbc)"),
            **msb_op(s, flat),
            "v_iref": s.value("v(iref)"),
        }
        ops = {}
        for c in CHECK:
            s.alter_dc("vcode", c)
            s.cmd("op")
            ops[c] = s.value("v(iout)")
        s.alter_dc("vcode", 0)
        s.save(["v(iout)"])
        s.cmd("option method=gear klu")
        s.cmd(f"tran 10n {256 * HOLD:.4e} 0 10n")
        data = s.waves(["v(iout)"], "sweep.txt")
    finally:
        s.close()
    t = data[:, 0]
    reads = [(c + 1) * HOLD - RAMP for c in range(256)]
    if t[-1] < reads[-1]:
        raise SpiceError(f"the transient stopped at {t[-1]:.3e} s")
    v = samples_at(t, data[:, 1], reads)
    check_uv = max(abs(v[c] - ops[c]) for c in CHECK) * 1e6
    dnl, inl, _, _ = dnl_inl(v)
    with open(os.path.join(env("SIGNOFF_DIR"), "levels.txt"), "w") as f:
        f.write("# static level of IOUT at each code (V), read from the sweep's transient\n"
                "code level\n")
        f.writelines(f"{c} {x:.9g}\n" for c, x in enumerate(v))
    report(dnl_lsb=dnl, inl_lsb=inl, static_check_uv=check_uv, trim_code=k, v_atest_trim8=v8, **op)


if __name__ == "__main__":
    run(lambda: main(includes=argv_includes()), "sweep")
