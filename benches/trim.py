"""trim: the 16 trim codes through tdac_core, read as the tester reads them (second review, case 1).

Project rows at tt: trim_g0 (<= 0.82), trim_g15 (>= 1.18), trim_step_max_pct (<= 2.5, every step),
trim_pred_err_pct (each level against tools/trim.py's prediction from the trim-8 reading).
At 27 C, 1.80 V, code 255, sample switch closed and mux on, the bench reads ATEST at each trim
code k = 0..15 through the core's own T0..T3 pins (so crossed trim bits show). g(k) is
V(k) / 0.99609375 V: the full-scale gain against the ideal 1 LSB = 0.3906 uA into 10 kOhm, which
holds at tt, where the load is 10.00 kOhm. The prediction is trim.predict(V(8), k), the ratio law
the tester's pick relies on (with no offset: both sides are ATEST readings).
The rows run on 10 fixed-seed mismatch dies at tt: each leg unit draws its own mismatch
(spice/tdac_ref.sp), so a step that mismatch moves past its limit shows.
"""
from tdac_bench import (circuit, CORE, core_tester_state, fast_ops, report, run, Session,
                        set_trim, SpiceError, TESTER_TEMP, TESTER_VDD)
from tools import trim

NOMINAL_FS_V = 255 / 256


def main():
    s = Session("trim", circuit(TESTER_VDD), includes=CORE)
    try:
        fast_ops(s)   # 16 operating points (tdac_bench.OP_OPTIONS)
        s.temp(TESTER_TEMP)
        core_tester_state(s, TESTER_VDD)
        levels = []
        for k in range(16):
            set_trim(s, k, TESTER_VDD)
            s.cmd("op")
            levels.append(s.value("v(atest)"))
        v_iref = s.value("v(iref)")
    finally:
        s.close()
    if not all(v > 0 for v in levels):
        raise SpiceError(f"a trim level is not positive: {levels}")
    steps = [100 * (b / a - 1) for a, b in zip(levels, levels[1:])]
    pred = [100 * abs(levels[k] / trim.predict(levels[8], k) - 1) for k in range(16)]
    report(trim_g0=levels[0] / NOMINAL_FS_V, trim_g15=levels[15] / NOMINAL_FS_V,
           trim_step_max_pct=max(steps), trim_step_min_pct=min(steps),
           trim_pred_err_pct=max(pred), v_atest_trim8=levels[8], v_iref=v_iref)


if __name__ == "__main__":
    run(main, "trim")
