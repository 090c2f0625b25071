"""settle: the held level at the end of the 100 ns sample phase against its final value.

Row: settle (ss_cold; the specification wants the array extracted: until it is drawn this runs on
the schematic with the estimated wire loads of spice/tdac_core.sp). Prints err_lsb, the worst
|held - final| in LSB over four steps: 0 -> 255, 255 -> 0, and to and from code 228, where the
sample switch's R_on peaks (0.88-0.90 V at ss_cold, benches/sh_ron.sp; design-review R1).
Also err_lsb_<from>_<to> for each step, trim_code and v_iref.
After the tester's replay (benches/tdac_bench.py) five updates run at 5 MHz: codes 0, 255, 0, 228,
0. For each of updates 1..4 the held level is VHOLD 0.5 ns before PHI falls (the end of the sample
phase); its final value is VHOLD at the operating point with that code and the switch closed, in the
same session, at the run's corner.
"""
from tdac_bench import report, run, set_override, start, transient, update_start, update_waves
from tools.measure import LSB_V, samples_at, settle_err_lsb

R_ON_PEAK_CODE = 228
CODES = [0, 255, 0, R_ON_PEAK_CODE, 0]


def main():
    s, vdd, temp, k, v8 = start("settle", waves=update_waves(CODES))
    try:
        data = transient(s, update_start(len(CODES)), ["v(vhold)"], "settle.txt")
        v_iref = s.value("v(iref)[0]")  # at t = 0: the run's corner
        final = {}
        for c in sorted(set(CODES)):
            set_override(s, {**{f"d{b}": vdd * ((c >> b) & 1) for b in range(8)}, "phi": vdd})
            s.cmd("op")
            final[c] = s.value("v(vhold)")
    finally:
        s.close()
    reads = [update_start(n + 1) - 0.5e-9 for n in range(1, len(CODES))]
    held = samples_at(data[:, 0], data[:, 1], reads)
    finals = [final[c] for c in CODES[1:]]
    steps = {f"err_lsb_{a}_{b}": abs(h - f) / LSB_V
             for a, b, h, f in zip(CODES, CODES[1:], held, finals)}
    report(err_lsb=settle_err_lsb(held, finals), **steps, trim_code=k, v_iref=v_iref)


if __name__ == "__main__":
    run(main, "settle")
