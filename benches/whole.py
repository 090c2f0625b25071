"""whole: the whole circuit in normal mode at 5 MHz, with the test logic as kit-cell transistors.

Rows: main_typ (tt), main_corners (every corner), power (tt). Prints track_err_lsb (the worst held
level off the line through the held levels of codes 0 and 255, over full-scale, major-carry and
1-LSB steps), power_uw (VDD's current: tdac, IREF, which the platform draws from VDD, and the
comparator pair that the bench puts on VHOLD, whose tail and bias currents are drawn from VDD too),
trim_code, v_iref, v_atest_trim8, and what design-review R3 asks for at full scale: v_iout_255 and
msb_cas_vsd (bit 7's cascode Vsd) at the end of the first sample phase at code 255.

The circuit: tdac_core (spice/tdac_core.sp) with tdac_ctrl, synthesised to sky130_fd_sc_hd by
`make logic` (build/logic/tdac_ctrl.spice) and simulated as the kit cells' transistors. Every logic
pin is driven through 1 kOhm with 0.5 ns edges; ATEST carries pad, cable and tester; VHOLD drives
the comparator pair (benches/tdac_bench.py).
The tester is replayed through the logic's own test mode, at the step where the counter holds 255:
the eight counter flip-flops start at 255 (an initial condition on each slave latch, RST_N high)
and TEST_EN is high from t = 0, so D = 255 with PHI and MUXEN high at the operating point, where
the pad (12 pF behind ~11 kOhm) has settled: the tester reads ATEST as DC. A 100 ns transient from
that operating point shows the counter holding 255 (D0..D7 on their rails at every timepoint), PHI
and MUXEN high and ATEST steady (within 1 uV); its last ATEST is the reading, at 27 C, 1.80 V,
trim 8. Counting up to 255 on TCLK in the transient was tried and took over 15 minutes (255 full
array switchings; doc/failures.md); the counting itself is shown by benches/ctrl_smoke.sp.
tools/trim.py picks the code; the run's corner and normal mode follow in the same session: a
reset, then 20 updates, each code held and read 95 ns into the next update's hold phase.
"""
import os

from tdac_bench import (alter_pwl, COMPARATOR_AND_PAD, CORE, corner, MSB_C, MSB_X, supply_lines,
                        replay, report, ROOT, run, Session, SpiceError, T_SETTLE, TESTER_VDD,
                        transient, update_start, update_waves)
from tools.measure import bit_codes, mean_power_uw, samples_at, steady_level, track_err_lsb

LOGIC = os.path.join(ROOT, "build", "logic", "tdac_ctrl.spice")
CELLS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                     "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
LOGIC_PINS = [f"code_in{k}" for k in range(8)] + ["sample_in", "test_en", "tclk", "rst_n"]
def msb_nodes():
    """v() names of bit 7's source drain line and common node (the same in both views)."""
    return f"v(xcore.{MSB_X})", f"v(xcore.{MSB_C})"

# full-scale, major-carry (127/128, 63/64, 191/192) and 1-LSB steps; codes 0 and 255 for the line
CODES = [0, 255, 0, 127, 128, 127, 128, 129, 255, 254, 255, 0, 1, 0, 64, 63, 192, 191, 255, 0]

# the tester's reading: a transient from the test-mode operating point, ATEST within 1 uV
T_TESTER = 100e-9
TESTER_STEADY_V = 1e-6


def counter_ic(vdd):
    """.ic lines that start the test counter at 255: each dfrtp's slave latch (a_1108_47#, which
    equals Q while RESET_B is high) at 1 and its inverse (a_1283_21#) at 0."""
    flops = []
    with open(LOGIC) as f:
        for line in f:
            w = line.split()
            if w and w[-1] == "sky130_fd_sc_hd__dfrtp_1":
                flops.append(w[0].lower())
    if len(flops) != 8:
        raise SpiceError(f"expected 8 counter flip-flops in {LOGIC}, found {len(flops)}")
    return "\n".join(f".ic v(xctrl.{x}.a_1108_47#)={vdd!r} v(xctrl.{x}.a_1283_21#)=0" for x in flops)


def normal_waves():
    w = update_waves(CODES)
    # the last code's update ends like every other: PHI falls, and its held level is read in the
    # hold phase that follows (without this fall the switch stayed closed for that reading)
    w["phi"].append((update_start(len(CODES)), 0))
    waves = {f"code_in{k}": w[f"d{k}"] for k in range(8)}
    waves.update(sample_in=w["phi"], rst_n=[(10e-9, 1)], test_en=[])
    return waves


def circuit(vdd):
    lines = supply_lines(vdd) + ["Iref vdd iref 10u", "Rref iref 0 100meg"]
    for b in range(4):
        lines += [f"Vt{b} t{b}s 0 0", f"Rt{b} t{b}s t{b} 1k"]
    for p in LOGIC_PINS:
        lines += [f"Vw{p} {p}w 0 PWL(0 0 1 0)", f"R{p} {p}w {p} 1k"]
    lines += ["Xctrl vdd 0 " + " ".join(LOGIC_PINS) + " d0 d1 d2 d3 d4 d5 d6 d7 phi muxen tdac_ctrl",
              "Xcore vdd 0 iref t0 t1 t2 t3 d0 d1 d2 d3 d4 d5 d6 d7 phi muxen vhold atest tdac_core"]
    return "\n".join(lines) + "\n" + COMPARATOR_AND_PAD + counter_ic(TESTER_VDD) + "\n"


def set_waves(s, waves, vdd, starts=None):
    for p in LOGIC_PINS:
        alter_pwl(s, f"vw{p}", waves.get(p, []), vdd, (starts or {}).get(p, 0))


def read_tester(s, vdd=TESTER_VDD):
    """ATEST at the end of a short transient from the test-mode operating point, once the
    counter is seen to hold 255, PHI and MUXEN high and ATEST steady."""
    bits = [f"v(d{k})" for k in range(8)]
    data = transient(s, T_TESTER, ["v(atest)", *bits, "v(phi)", "v(muxen)"], "tester.txt",
                     tmax=5e-9)
    codes = bit_codes(data[:, 2:10], vdd)
    if not (codes == 255).all():
        raise SpiceError(f"the counter left 255 in the tester's read (codes {sorted(set(codes))})")
    if data[:, 10:12].min() < 0.9 * vdd:
        raise SpiceError("PHI or MUXEN fell in the tester's read")
    return steady_level(data[:, 0], data[:, 1], TESTER_STEADY_V)[0]


def main():
    for path in (LOGIC, CELLS):
        if not os.path.isfile(path):
            raise SpiceError(f"missing {path} (run make logic first)")
    vdd, temp = corner()
    s = Session("whole", circuit(vdd), includes=[CELLS, LOGIC] + CORE)
    try:
        k, v8 = replay(
            s, vdd, temp,
            tester_state=lambda s, v: set_waves(s, {}, v, starts={"rst_n": 1, "test_en": 1}),
            run_state=lambda s, v: set_waves(s, normal_waves(), v),
            read=read_tester)
        t_stop = update_start(len(CODES)) + T_SETTLE   # 5 ns after the last reading
        data = transient(s, t_stop, ["v(vhold)", "i(vsup)", "v(xcore.iout)",
                                     *msb_nodes()], "whole.txt")
        v_iref = s.value("v(iref)[0]")  # at t = 0: the run's corner
    finally:
        s.close()
    t = data[:, 0]
    reads = [update_start(n + 1) + T_SETTLE - 5e-9 for n in range(len(CODES))]
    held = samples_at(t, data[:, 1], reads)
    power = mean_power_uw(t, -data[:, 2], vdd, update_start(1), update_start(len(CODES)))
    t_fs = update_start(2) - 0.5e-9   # end of the first sample phase at code 255
    iout, x, c = (samples_at(t, data[:, j], [t_fs])[0] for j in (3, 4, 5))
    report(track_err_lsb=track_err_lsb(CODES, held), power_uw=power, trim_code=k, v_iref=v_iref,
           v_atest_trim8=v8, v_iout_255=iout, msb_cas_vsd=x - c)


if __name__ == "__main__":
    run(main, "whole")
