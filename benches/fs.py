"""fs: full-scale error of the held level after trim, from a 5 MHz transient.

Rows: fs_err (27 C, each process and supply 1.62/1.8/1.98 V) and fs_drift (-40 and 85 C, with
the trim picked at 27 C, reported). Prints fs_err_pct = 100 (V_held(255) - 0.99609375) / 1.0
(signed), v_held_255, trim_code, v_iref and v_atest_trim8.
The die is replayed first (tester at 27 C, 1.80 V; benches/tdac_bench.py), then three updates
run through the core: code 0, code 255 (sampled in its last 100 ns), code 0 (the node falls while
VHOLD holds 255). The held level is VHOLD just before update 2's sample phase: 95 ns into the hold,
the last moment the comparator decides on it.
"""
from tdac_bench import report, run, start, T_SETTLE, transient, update_start, update_waves
from tools.measure import fs_err_pct, samples_at

CODES = [0, 255, 0]


def main():
    s, vdd, temp, k, v8 = start("fs", waves=update_waves(CODES))
    try:
        data = transient(s, update_start(len(CODES)), ["v(vhold)"], "fs.txt")
        v_iref = s.value("v(iref)[0]")  # at t = 0: the run's corner
    finally:
        s.close()
    t_read = update_start(2) + T_SETTLE - 5e-9
    held = samples_at(data[:, 0], data[:, 1], [t_read])[0]
    report(fs_err_pct=fs_err_pct(held), v_held_255=held, trim_code=k, v_iref=v_iref,
           v_atest_trim8=v8)


if __name__ == "__main__":
    run(main, "fs")
