"""sh_pedestal: the S/H's pedestal on the DAC node as the core makes it.

Row: sh_pedestal (tt, ss_cold, ff_hot). The pedestal is VHOLD once PHI has fallen and the S/H's
phase chain is done, less VHOLD just before PHI falls, with the code held steady across the fall:
the charge that the opening switch and its dummies leave on C_H, with IN as the core drives it
(the array's current into the load and the node's own capacitance at that code, from the array
itself: its extraction where tdac.toml simulates the drawn array).
After the tester's replay (benches/tdac_bench.py) one transient runs eleven levels, codes 0, 26,
51, ... 230, 255 (about every 0.1 V). Each level takes SEG: the code changes 5 ns in (PHI low),
PHI rises at 20 ns and falls at FALL; VHOLD is read 0.5 ns before PHI's source starts to fall and
10 ns after it, and the next code changes 20 ns after the fall. Code 0 starts at the operating
point with PHI high.
Prints ped_max_mv (worst magnitude over the levels), ped_bow_mv (largest minus smallest),
ped_code0_mv (signed, at code 0), ped_peak_v (the held level of the worst), ped_mv_<code> at each
level, pre_drift_uv (the largest move of VHOLD over the 10 ns before a fall: how well each level
has settled before it is held), trim_code and v_iref.
"""
from tdac_bench import PINS, alter_pwl, report, run, start, transient
from tools.measure import pedestal_summary, pedestals_mv, samples_at

CODES = [int(k * 25.5 + 0.5) for k in range(11)]   # 0, 26, 51, ... 230, 255
SEG = 190e-9        # one level
T_CODE = 5e-9       # the code changes, PHI low
T_RISE = 20e-9      # PHI rises: the node has settled alone for 15 ns
FALL = 175e-9       # PHI falls: 155 ns of sample, ~7 time constants of load, C_M and C_H at
                    # code 255 and ss_cold (today's array)
BEFORE = 0.5e-9     # read before PHI's source starts to fall
AFTER = 10e-9       # read after: the phase chain is done within ~1 ns; nothing else moves until
                    # the next code at 20 ns
DRIFT = 10e-9


def waves():
    w = {p: [] for p in PINS}
    for n, code in enumerate(CODES):
        t0 = n * SEG
        if n:
            w["phi"].append((t0 + T_RISE, 1))
            for b in range(8):
                w[f"d{b}"].append((t0 + T_CODE, (code >> b) & 1))
        w["phi"].append((t0 + FALL, 0))
    return w


def main():
    w = waves()
    s, vdd, temp, k, v8 = start("sh_pedestal", waves=w)
    try:
        for p in PINS:  # PHI high at t = 0 (the replay's operating points need it low)
            alter_pwl(s, f"vw{p}", w[p], vdd, start=int(p == "phi"))
        falls = [n * SEG + FALL for n in range(len(CODES))]
        data = transient(s, falls[-1] + AFTER + 1e-9, ["v(vhold)"], "pedestal.txt", tmax=1e-9)
        v_iref = s.value("v(iref)[0]")  # at t = 0: the run's corner
    finally:
        s.close()
    t, v = data[:, 0], data[:, 1]
    levels, peds = pedestals_mv(t, v, falls, BEFORE, AFTER)
    drift = abs(levels - samples_at(t, v, [f - BEFORE - DRIFT for f in falls])) * 1e6
    worst, bow, code0, peak_v = pedestal_summary(levels, peds)
    report(ped_max_mv=worst, ped_bow_mv=bow, ped_code0_mv=code0, ped_peak_v=peak_v,
           **{f"ped_mv_{c}": p for c, p in zip(CODES, peds)},
           pre_drift_uv=float(drift.max()), trim_code=k, v_iref=v_iref)


if __name__ == "__main__":
    run(main, "sh_pedestal")
