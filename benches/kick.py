"""kick: the held level under the receiver's clocked latch (design-review finding J).

Row: kick (tt, ss_cold, ff_hot). Prints kick_err_lsb, the worst |VHOLD(clock on) - VHOLD(clock
off)| over the latch's decision instants in the hold phases, in LSB: the instants are the starts of
the clock's rising edges (at its source) while PHI is low, from 1 ns after PHI falls to PHI's rise;
the latch is in reset there in both runs. Two transients of the same updates on the same die (one
session): the latch's clock running, then held low (latch in reset). Also:
- kick_err_<code>_lsb: the same over each hold phase alone (holding 0, 255, 0 again, 128);
- kick_q_fc: the worst charge that one decision takes from VHOLD, the integral of the current
  from VHOLD into the latches' inputs (through Vkick) from a rising edge's start to the falling
  edge's start, in fC, over the hold phases' decisions (a magnitude; kick_q_sign is its sign: +
  the latches take charge from VHOLD and VHOLD falls while they decide);
- kick_step_lsb: the worst step of VHOLD over the same windows (clock on), in LSB; kick_c_pf, the
  charge over the step at the worst decision: the capacitance that the kick sees on VHOLD;
- dec_n_high, dec_n_low: decisions each way that the two latches made in their ranges;
- trim_code, v_iref.
The receiver's slicer (bench-side kit devices): two StrongARM latches on the same inputs, an
NMOS-input one (decides near 1 V) and a PMOS-input one (0-0.5 V), since the threshold spans 0-1 V;
an inverter on each output and an SR latch after them. One input on VHOLD, the other on the
received signal RX. Their clock: 201 MHz (4.97 ns), 0.5 ns edges, through 1 kOhm and a
two-inverter buffer; 40.24 periods an update, so the four PHI falls land 0.3, 1.5, 2.7 and 3.9 ns
after a rising edge starts (deciding, decided, going into reset, in reset).
RX: a fixed-seed pattern, one level a clock period, 40-80 mV either side of the held code's ideal
level (code x 1 V/256), from a terminated 50 Ohm line (50 Ohm), changing at the falling clock edge.
After the tester's replay (benches/tdac_bench.py): PHI high from 1 ns samples code 0, then four
updates of 200 ns from 40 ns: codes 255, 0, 128, and a last hold of 128 (740 ns in all).
Each latch must decide both ways in its range (NMOS at code 255, PMOS at code 0), every decision
with 40 mV or more across its inputs the right way, or the bench fails. Both transients keep
ngspice's truncation-error control as set: a looser one turned the latches' decisions
(runs/kick.md).
"""
import numpy as np

from tdac_bench import corner, report, run, start, T_CODE, T_SETTLE, T_UPDATE, transient
from tools.measure import (decision_counts, kick_err_lsb, LSB_V, samples_at,
                           window_charges_fc, worst_magnitude)

T0 = 40e-9              # first PHI fall; PHI is high from 1 ns at code 0 before it
CODES = [255, 0, 128, 128]  # updates 1..4; the last holds 128 (no code change)
PHASES = ["0a", "255", "0b", "128"]  # the code that each update's hold phase holds
FALLS = [T0 + n * T_UPDATE for n in range(len(CODES))]
T_STOP = FALLS[-1] + T_SETTLE
T_CK = 4.97e-9          # the latch's clock period: 201 MHz, 40.24 periods an update
T_EDGE = 0.5e-9
T_CK_DELAY = (FALLS[0] - 0.3e-9) % T_CK  # a rising edge starts 0.3 ns before the first fall
RX_SEED = 20261223
RX_MIN, RX_MAX = 0.040, 0.080  # RX's distance from the held code's level (V)
MIN_OVERDRIVE = 0.040   # decisions judged against RX from this input difference (V)
HOLD_GUARD = 1e-9       # hold-phase instants start this long after PHI falls


def waves():
    """PHI and D0..D7: PHI high 1 ns..T0 at code 0, then the updates of CODES."""
    phi = [(1e-9, 1)]
    waves = {f"d{k}": [] for k in range(8)}
    for f, c in zip(FALLS, CODES):
        phi += [(f, 0), (f + T_SETTLE, 1)]
        for k in range(8):
            waves[f"d{k}"].append((f + T_CODE, (c >> k) & 1))
    waves["phi"] = phi[:-1]  # the last hold runs to the end
    return waves


def held_code(t):
    """The code whose level C_H holds or takes at time t."""
    code = 0
    for f, c in zip(FALLS, CODES):
        if t >= f + T_SETTLE:
            code = c
    return code


def rising_starts():
    """Starts of the clock's rising edges up to one period before the end."""
    n = int((T_STOP - T_CK - T_CK_DELAY) / T_CK) + 1
    return T_CK_DELAY + T_CK * np.arange(n)


def rx_levels(starts):
    """RX's level at each decision: the held code's ideal level plus a fixed-seed offset."""
    rng = np.random.default_rng(RX_SEED)
    n = len(starts)
    offsets = rng.choice([-1.0, 1.0], n) * rng.uniform(RX_MIN, RX_MAX, n)
    return np.array([held_code(t) * LSB_V for t in starts]) + offsets


def rx_source(starts, levels):
    """RX's source: each level from the falling clock edge before its decision (the latch going
    into reset), 0.5 ns edges. A behavioural source of time: a PWL source's corners would be
    breakpoints of the clock-off run, which needs none of them (RX reaches VHOLD only through the
    reset latch there)."""
    pts = [(0.0, float(levels[0]))]
    for t, prev, new in zip(starts[:-1] + T_CK / 2, levels[:-1], levels[1:]):
        pts += [(t, float(prev)), (t + T_EDGE, float(new))]
    return "Brx rxw 0 V = pwl(time, " + ", ".join(f"{t:.5e}, {v:.6f}" for t, v in pts) + ")"


def device(name, d, g, s, b, kind, w):
    """A kit device, L = 0.15 um, with 0.29 um diffusion strips."""
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 w={w:g} l=0.15 "
            f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}")


def latch(vdd, starts, levels, clock_on=True):
    """The receiver's slicer on VHOLD, its clock, RX and the next stages (bench-side)."""
    high = vdd if clock_on else 0.0
    pw = T_CK / 2 - T_EDGE
    n, p = "nfet", "pfet"
    lines = [
        "* receiver's latch clock: 201 MHz, 0.5 ns edges, through 1 kOhm",
        f"Vck ckw 0 PULSE(0 {high!r} {T_CK_DELAY:.5e} {T_EDGE:g} {T_EDGE:g} {pw:.5e} {T_CK:.5e})",
        "Rck ckw ck 1k",
        "* clock buffer: 2/1 um inverters, ~15 fF each (tails, resets) in ~0.1 ns",
        device("BP1", "ckb", "ck", "vdd", "vdd", p, 2), device("BN1", "ckb", "ck", "0", "0", n, 1),
        device("BP2", "cki", "ckb", "vdd", "vdd", p, 2), device("BN2", "cki", "ckb", "0", "0", n, 1),
        "* ammeter from VHOLD to both latches' inputs",
        "Vkick vhold vin 0",
        "* received signal from a terminated 50 Ohm line: stiff against the latch's own kick",
        rx_source(starts, levels),
        "Rrx rxw rx 50",
        "* NMOS-input StrongARM (evaluates while cki is high; decides above ~0.75 V, ~0.9 V at ss_cold)",
        "* tail 4 um: as wide as an input so its Vds stays small and the pair sets the current",
        device("NT", "nt", "cki", "0", "0", n, 4),
        "* input pair 4/0.15 um: a 250 MHz slicer's pair (gm for a ~0.2 ns decision at 20 mV)",
        device("N1", "nx1", "vin", "nt", "0", n, 4), device("N2", "nx2", "rx", "nt", "0", n, 4),
        "* cross-coupled pairs 2 um: half the input, regeneration in ~0.1 ns",
        device("N3", "no1", "no2", "nx1", "0", n, 2), device("N4", "no2", "no1", "nx2", "0", n, 2),
        device("N5", "no1", "no2", "vdd", "vdd", p, 2), device("N6", "no2", "no1", "vdd", "vdd", p, 2),
        "* reset switches 1 um: a few fF back to VDD within the 2 ns low half-period",
        device("NR1", "no1", "cki", "vdd", "vdd", p, 1), device("NR2", "no2", "cki", "vdd", "vdd", p, 1),
        device("NR3", "nx1", "cki", "vdd", "vdd", p, 1), device("NR4", "nx2", "cki", "vdd", "vdd", p, 1),
        "* next stage: an inverter on each output (both see the same load at every decision),",
        "* then a NOR SR latch; nq high: VHOLD > RX",
        *inv("NI1", "no1", "ni1"), *inv("NI2", "no2", "ni2"),
        *nor("NOA", "ni1", "nq", "nqb"), *nor("NOB", "ni2", "nqb", "nq"),
        "* PMOS-input StrongARM (evaluates while ckb is low; decides for inputs below ~0.6 V)",
        "* tail 1 um: near 0 V the pair would see 1.8 V of gate drive behind a wide switch and",
        "* pull both drains up before the inputs' difference counts; 1 um keeps it to a few 0.1 V",
        device("PT", "pt", "ckb", "vdd", "vdd", p, 1),
        "* input pair 4/0.15 um, the NMOS pair's gate area: near 0 V its overdrive is about twice",
        "* the NMOS pair's near 1 V, which makes up for the holes' mobility",
        device("P1", "py1", "vin", "pt", "vdd", p, 4), device("P2", "py2", "rx", "pt", "vdd", p, 4),
        "* cross-coupled pairs 2 um, as in the NMOS latch (mirrored)",
        device("P3", "po1", "po2", "py1", "vdd", p, 2), device("P4", "po2", "po1", "py2", "vdd", p, 2),
        device("P5", "po1", "po2", "0", "0", n, 2), device("P6", "po2", "po1", "0", "0", n, 2),
        "* reset switches 1 um nfets to VSS",
        device("PR1", "po1", "ckb", "0", "0", n, 1), device("PR2", "po2", "ckb", "0", "0", n, 1),
        device("PR3", "py1", "ckb", "0", "0", n, 1), device("PR4", "py2", "ckb", "0", "0", n, 1),
        "* next stage: an inverter on each output, then a NAND SR latch; pq high: VHOLD > RX",
        *inv("PI1", "po1", "pi1"), *inv("PI2", "po2", "pi2"),
        *nand("PNA", "pi2", "pqb", "pq"), *nand("PNB", "pi1", "pq", "pqb"),
    ]
    return "\n".join(lines) + "\n"


def inv(name, a, y):
    """An inverter of a kit inv_1's size (pfet 1 um, nfet 0.65 um)."""
    return [device(name + "P", y, a, "vdd", "vdd", "pfet", 1),
            device(name + "N", y, a, "0", "0", "nfet", 0.65)]


def nand(name, a, b, y):
    return [device(name + "PA", y, a, "vdd", "vdd", "pfet", 1),
            device(name + "PB", y, b, "vdd", "vdd", "pfet", 1),
            device(name + "NA", y, a, name.lower() + "m", "0", "nfet", 1),
            device(name + "NB", name.lower() + "m", b, "0", "0", "nfet", 1)]


def nor(name, a, b, y):
    return [device(name + "PA", name.lower() + "m", a, "vdd", "vdd", "pfet", 2),
            device(name + "PB", y, b, name.lower() + "m", "vdd", "pfet", 2),
            device(name + "NA", y, a, "0", "0", "nfet", 0.5),
            device(name + "NB", y, b, "0", "0", "nfet", 0.5)]


def hold_instants(times, guard=HOLD_GUARD):
    """Which of the times fall inside the hold phases (PHI low), from `guard` after PHI falls."""
    keep = np.zeros(times.size, dtype=bool)
    for f in FALLS:
        keep |= (times >= f + guard) & (times < f + T_SETTLE)
    return keep


def main():
    vdd, _ = corner()
    starts = rising_starts()
    levels = rx_levels(starts)
    s, vdd, temp, k, v8 = start("kick", waves=waves(), vhold_load=latch(vdd, starts, levels))
    try:
        on = transient(s, T_STOP, ["v(vhold)", "i(vkick)", "v(nq)", "v(pq)"], "kick_on.txt")
        v_iref = s.value("v(iref)[0]")  # at t = 0: the run's corner
        # clock held low: no level, and its first edge after the run (no time breakpoints)
        s.cmd(f"alter @vck[pulse] = [ 0 0 {2 * T_STOP:.5e} {T_EDGE:g} {T_EDGE:g} "
              f"{T_CK / 2 - T_EDGE:.5e} {T_CK:.5e} ]")
        off = transient(s, T_STOP, ["v(vhold)"], "kick_off.txt")
    finally:
        s.close()
    report(**figures(on, off, starts, levels, vdd), trim_code=k, v_iref=v_iref)


def figures(on, off, starts, levels, vdd):
    """The figures from the two runs' columns (time, then the saved vectors in main's order)."""
    hold = hold_instants(starts)
    inst = starts[hold]
    err, i_err = kick_err_lsb(on[:, 0], on[:, 1], off[:, 0], off[:, 1], inst)
    phases = {}
    for name, f in zip(PHASES, FALLS):
        mine = inst[(inst >= f) & (inst < f + T_SETTLE)]
        phases[f"kick_err_{name}_lsb"] = kick_err_lsb(on[:, 0], on[:, 1], off[:, 0], off[:, 1],
                                                      mine)[0]
    # one decision: from its rising edge's start to its falling edge's start, inside the hold
    whole = inst[hold_instants(inst + T_CK / 2, guard=0)]
    ends = whole + T_CK / 2
    q = window_charges_fc(on[:, 0], on[:, 2], whole, ends)
    i_q, q_worst = worst_magnitude(q)
    steps = samples_at(on[:, 0], on[:, 1], ends) - samples_at(on[:, 0], on[:, 1], whole)
    if steps[i_q] == 0:
        raise ValueError("VHOLD did not move across the worst decision")
    # decisions, read at the next rising edge's start; each latch judged in its range
    vh = samples_at(on[:, 0], on[:, 1], inst)
    diff = vh - levels[hold]
    nq = samples_at(on[:, 0], on[:, 3], inst + T_CK)
    pq = samples_at(on[:, 0], on[:, 4], inst + T_CK)
    n_range, p_range = vh > 0.75, vh < 0.25
    counts = {"nmos": decision_counts(nq[n_range], diff[n_range], vdd, MIN_OVERDRIVE),
              "pmos": decision_counts(pq[p_range], diff[p_range], vdd, MIN_OVERDRIVE)}
    for name, (hi, lo, wrong) in counts.items():
        if hi == 0 or lo == 0 or wrong:
            raise ValueError(f"the {name} latch decided {hi} high, {lo} low, {wrong} wrong "
                             "in its range: the bench does not drive it both ways")
    return dict(kick_err_lsb=err, kick_err_t_ns=inst[i_err] * 1e9, **phases,
                kick_q_fc=abs(q_worst), kick_q_sign=np.sign(q_worst),
                kick_step_lsb=float(np.max(np.abs(steps))) / LSB_V,
                kick_c_pf=q_worst * 1e-15 / -steps[i_q] * 1e12,
                dec_n_high=counts["nmos"][0] + counts["pmos"][0],
                dec_n_low=counts["nmos"][1] + counts["pmos"][1], n_instants=inst.size)


if __name__ == "__main__":
    run(main, "kick")
