"""fs: full-scale error of the held level after trim, from a 5 MHz transient.

Rows: fs_err (27 C, each process and supply 1.62/1.8/1.98 V) and fs_drift (-40 and 85 C, with
the trim picked at 27 C, reported). Prints fs_err_pct = 100 (V_held(255) - 0.99609375) / 1.0
(signed), v_held_255, trim_code, v_iref and v_atest_trim8.
The die is replayed first (tester at 27 C, 1.80 V; benches/tdac_bench.py). Then the core starts
at code 0 with the sample switch closed (VHOLD at the code-0 level, as at the end of a code-0
update) and runs two updates: code 255 (the full-scale step, sampled in its last 100 ns), then
code 0 (the node falls while VHOLD holds 255). The held level is VHOLD 95 ns into that hold, the
last moment the comparator decides on it.

held_full_scale() is shared with benches/fs_scan.py and benches/atest_offset.py, so the scan and
the ATEST offset read the held level exactly as this row does. Starting from the code-0 operating
point with the switch closed, in place of a whole code-0 update, read the same level to 1 uV
(0.991418 V at tt, 1.80 V, trim 8, both ways) in half the simulated time.
"""
from tdac_bench import (alter_pwl, report, run, start, T_SETTLE, transient, update_start,
                        update_waves)
from tools.measure import fs_err_pct, samples_at

CODES = [255, 0]
# Read 95 ns into the hold of update 1; stop 5 ns later.
T_READ = update_start(1) + T_SETTLE - 5e-9
T_STOP = T_READ + 5e-9
SAVED = ["v(vhold)", "v(atest)", "v(iref)"]  # the figures' nodes only (an unsaved run keeps all)


def waves():
    """Pin waveforms of the two updates, PHI as it runs after the replay (see phi_high_at_start)."""
    return update_waves(CODES)


def held_full_scale(s, vdd, filename="fs.txt"):
    """Run the two updates in session s at supply vdd (the trim and corner already set) and
    return (held level at T_READ, V(IREF) at t = 0). PHI's waveform starts high here and is put
    back to start low afterwards, so the replay's operating points keep the switch as they set it."""
    phi = waves()["phi"]
    alter_pwl(s, "vwphi", phi, vdd, start=1)
    try:
        s.cmd("save " + " ".join(SAVED))
        data = transient(s, T_STOP, ["v(vhold)"], filename)
        v_iref = s.value("v(iref)[0]")
    finally:
        alter_pwl(s, "vwphi", phi, vdd, start=0)
    held = samples_at(data[:, 0], data[:, 1], [T_READ])[0]
    return held, v_iref


def main():
    s, vdd, temp, k, v8 = start("fs", waves=waves())
    try:
        held, v_iref = held_full_scale(s, vdd)
    finally:
        s.close()
    report(fs_err_pct=fs_err_pct(held), v_held_255=held, trim_code=k, v_iref=v_iref,
           v_atest_trim8=v8)


if __name__ == "__main__":
    run(main, "fs")
