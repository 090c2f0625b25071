"""settle: the held level at the end of the 100 ns sample phase against its final value.

Rows: settle (ss_cold) and settle_hot_lowv (ss_cold at 85 C). Prints err_lsb, the worst
|held - final| in LSB over four steps: 0 -> 255, 255 -> 0, and to and from code 228, where the
sample switch's R_on peaks (0.88-0.90 V at ss_cold, benches/sh_ron.sp; design-review R1).
Also err_lsb_<from>_<to> for each step, trim_code, v_iref, and the DAC node's capacitance at codes
0, 128 and 255 (cnode0_pf, cnode128_pf, cnode255_pf: the sample switch open, the mux off, from
1 A of AC into the node at 10 MHz, where the node's admittance is well above the load's 100 uS;
VHOLD held at its level through 1 GOhm, 30000 times C_H's admittance).
After the tester's replay (benches/tdac_bench.py) five updates run at 5 MHz: codes 0, 255, 0, 228,
0. For each of updates 1..4 the held level is VHOLD 0.5 ns before PHI falls (the end of the sample
phase); its final value is VHOLD at the operating point with that code and the switch closed, in the
same session, at the run's corner.
"""
from tdac_bench import (ac_point, code_levels, report, run, set_override, start, transient,
                        update_start, update_waves)
from tools.measure import LSB_V, samples_at, settle_err_lsb
from tools.model_fit import capacitance

R_ON_PEAK_CODE = 228
CODES = [0, 255, 0, R_ON_PEAK_CODE, 0]
F_C = 10e6
# 1 A of AC into the DAC node when switched on; VHOLD's level held through 1 GOhm for the probe's
# operating points only (open in the transient), since with the switch open nothing else defines it
PROBE = """Iprobe 0 xcore.iout dc 0 ac 0
Rsoft vhold vsoft 1e15
Vsoft vsoft 0 0
"""


def main():
    s, vdd, temp, k, v8 = start("settle", waves=update_waves(CODES), extra=PROBE)
    try:
        data = transient(s, update_start(len(CODES)), ["v(vhold)"], "settle.txt")
        v_iref = s.value("v(iref)[0]")  # at t = 0: the run's corner
        final = {}
        for c in sorted(set(CODES)):
            set_override(s, code_levels(c, vdd, phi=1))
            s.cmd("op")
            final[c] = s.value("v(vhold)")
        s.cmd("alter @iprobe[acmag] = 1")
        s.cmd("alter rsoft = 1e9")
        cnode = {}
        for c in (0, 128, 255):
            if c not in final:          # VHOLD's level with the switch closed at that code
                set_override(s, code_levels(c, vdd, phi=1))
                s.cmd("op")
                final[c] = s.value("v(vhold)")
            s.alter_dc("vsoft", final[c])
            set_override(s, code_levels(c, vdd))
            cnode[c] = capacitance(ac_point(s, F_C, ["v(xcore.iout)"])[0], F_C)
    finally:
        s.close()
    reads = [update_start(n + 1) - 0.5e-9 for n in range(1, len(CODES))]
    held = samples_at(data[:, 0], data[:, 1], reads)
    finals = [final[c] for c in CODES[1:]]
    steps = {f"err_lsb_{a}_{b}": abs(h - f) / LSB_V
             for a, b, h, f in zip(CODES, CODES[1:], held, finals)}
    report(err_lsb=settle_err_lsb(held, finals), **steps, trim_code=k, v_iref=v_iref,
           **{f"cnode{c}_pf": cnode[c] * 1e12 for c in cnode})


if __name__ == "__main__":
    run(main, "settle")
