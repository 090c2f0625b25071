# Power-up and IREF's return: the time to a valid held level

The datasheet's "Timing" section cites this run as [R2]. No row and no bench: one transient a
corner of a script that is not a bench of the project (below, as it ran; only its docstring's
first two lines were reworded afterwards, to drop a tracker reference). 2026-12-23, on commit 879af5e's circuits, three corners side
by side, one ngspice each.

**Circuit.** The core (spice/tdac_core.sp) with tdac.toml's drawn array from its extraction and
the other blocks as schematics: the netlist and the corner's header are those that
`signoff sim signoff/tdac.toml settle --corner C --samples 0` wrote (no mismatch). Around the core,
every bench's sources and loads (benches/tdac_bench.py): VDD through 0.5 Ohm with 2 nF, IREF 10 uA
from VDD with 100 MOhm to VSS, each logic and trim pin through 1 kOhm, the pad, cable and tester on
ATEST, the comparator pair on VHOLD. The logic (tdac_ctrl) is not in the run: the core's pins D,
PHI, MUXEN are driven as in settle.

**Sequence.** The die is trimmed first, as the tester trims it (the replay's operating points at
27 C, 1.80 V, trim 8, at the sources' DC values). Then one transient from 0 V: at 10 ns VDD ramps
from 0 V to the corner's supply in 0.1 us, and IREF ramps from 0 to 10 uA with it; D0..D7 (code
255) and the trim pins ramp with the supply. From 0.2 us on, PHI runs the 5 MHz update (100 ns
hold, 100 ns sample). At 25 us IREF falls to 0 in 0.1 us, stays at 0 for 2 us and returns in
0.1 us (back at 27.2 us). The run ends at 45 us.

**Reading.** The held level is VHOLD 95 ns into each hold phase, as every bench reads it: one
reading an update, so each time below is to 0.2 us. The final value of each part (power-up: from
the ramp's end, 0.11 us, to IREF's fall; IREF's return: from 27.2 us to the end) is its last
reading; "valid from" is the time after the ramp's end, or after IREF is back, from which every
later reading of that part stays within the band of that final value.

| Corner | Trim (V8) | Final held level | Power-up: valid within 1 / 0.5 / 0.25 LSB from | Overshoot | IREF's return: valid within 1 / 0.5 / 0.25 LSB from | Overshoot | Span of the last 2 us (power-up / return) | CPU (user) |
|---|---|---|---|---|---|---|---|---|
| tt (1.80 V, 27 C) | 8 (0.992276 V) | 0.992541 V | 8.38 / 9.38 / 10.58 us | +1.75 LSB | 3.09 / 5.49 / 6.69 us | +0.94 LSB | 0.0007 / 0.0024 LSB | 313 s |
| ss_cold (1.62 V, -40 C) | 3 (1.119927 V) | 0.964128 V | 9.18 / 9.98 / 11.18 us | +5.65 LSB | 3.29 / 3.29 / 5.69 us | +0.41 LSB | 0.0022 / 0.0036 LSB | 315 s |
| ff_hot (1.98 V, 85 C) | 14 (0.853660 V) | 1.020111 V | 8.38 / 9.38 / 10.58 us | +1.72 LSB | 5.69 / 6.69 / 7.69 us | +2.79 LSB | 0.0010 / 0.0019 LSB | 499 s |

The two parts' final values agree within 0.0022 LSB at every corner. The first reading after the
ramp is 237-245 LSB below the final value, the first after IREF's return 198-201 LSB below.

**Bias lines** (the same runs: v(xcore.vbp), v(xcore.vbc) and the readings, read with a few
lines of numpy from each run's saved waveform and readings, build/pu/run_C/powerup.txt and
held.txt). VBP, the gates of the 255 unit sources, starts near VDD (1.78 V at tt 0.1 us after the
ramp: the gates follow the supply) and is pulled down by the reference: the held level first reads
above 20 LSB 3.8 us (ff_hot), 4.4 us (tt) and 5.0 us (ss_cold) after the ramp, and VBP is within
5 mV of its final value (0.595 V tt, 0.332 V ss_cold, 0.845 V ff_hot) from 5.4-6.0 us after the ramp. VBC, the
cascodes' gate, comes within 5 mV of its final value (0.905, 0.485, 1.310 V) only from 11.3-18.4
us; the held level's overshoot and tail fall in that time (read off the waveforms; no run
separated the two lines' shares). With IREF away for 2 us, VBP rises only to 0.73 / 0.45 /
1.00 V, so the return is shorter than the power-up: VBP within 5 mV 2.1-2.3 us after IREF is
back, VBC 8.5-13.1 us.

**What was not run:** mismatch dies, the logic as transistors, a TRIM change, a supply ramp other
than 0.1 us, IREF away for other than 2 us, the crossings.

Commands (from the project's root; the settle run only gives the corner's header and netlist):

    make logic layout
    signoff sim signoff/tdac.toml settle --corner C --samples 0 --out build/pu/settle_C
    S=build/pu/settle_C/spec/settle/C; D=build/pu/run_C; mkdir -p $D
    SIGNOFF_DIR=$PWD/$D SIGNOFF_HEADER=$PWD/$S/header.spice SIGNOFF_NETLIST=$PWD/$S/cells.spice \
      SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 python3 build/pu/powerup.py    # 1.62 / -40, 1.98 / 85

The script (build/pu/powerup.py; its output lines are the table's figures but CPU, which is
`/usr/bin/time`'s):

```python
"""Power-up and IREF-return run of the core. Not a bench of the project: a one-off run whose
script is recorded in runs/powerup.md.

Environment: SIGNOFF_DIR (a fresh run folder), SIGNOFF_HEADER and SIGNOFF_NETLIST (header.spice and
cells.spice of a `signoff sim signoff/tdac.toml settle --corner C --samples 0` run: the corner's
models and the drawn array's extraction with the other blocks as schematics), SIGNOFF_VDD,
SIGNOFF_TEMP.

The die is trimmed as the tester trims it (tdac_bench.replay, operating points at the sources' dc
values). Then one transient from 0 V: VDD ramps 0 -> vdd over T_RAMP starting at T0, and IREF
(10 uA from VDD, as in every bench) ramps with it; the code pins (D0..D7 = 255) and the trim pins
ramp with the supply through their 1 kOhm; PHI runs the 5 MHz update (100 ns hold, 100 ns sample)
from T_FIRST on; MUXEN stays low. IREF is taken away (0.1 us edge) at T_OFF, held at 0 for 2 us,
and given back over 0.1 us. The held level is VHOLD 95 ns into each hold phase, as every bench
reads it.
"""
import os
import sys

ROOT = "/work/main"
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from tdac_bench import (CORE, PAD, COMPARATOR, PINS, corner, replay, transient)  # noqa: E402
from session import Session  # noqa: E402
from tools.measure import LSB_V  # noqa: E402

T0, T_RAMP = 10e-9, 0.1e-6          # supply ramp from 0 V
T_FIRST = 0.2e-6                     # first update's start (PHI falls; it is low from t = 0)
T_UPDATE, T_HOLD = 200e-9, 100e-9
T_OFF = 25.0e-6                     # IREF starts to fall
T_EDGE_I = 0.1e-6                    # IREF's edges
T_GONE = 2.0e-6                      # IREF at 0
T_STOP = 45.0e-6
READ = 95e-9                         # into the hold phase


def ramp(level):
    return f"PWL(0 0 {T0:.4e} 0 {T0 + T_RAMP:.4e} {level!r})"


def iref_wave(i):
    t_back = T_OFF + T_EDGE_I + T_GONE
    pts = [(0, 0), (T0, 0), (T0 + T_RAMP, i), (T_OFF, i), (T_OFF + T_EDGE_I, 0), (t_back, 0),
           (t_back + T_EDGE_I, i)]
    return "PWL(" + " ".join(f"{t:.4e} {v!r}" for t, v in pts) + ")"


def phi_wave(vdd):
    pts = [(0, 0)]
    t = T_FIRST
    while t + T_UPDATE <= T_STOP + 1e-12:
        pts += [(t + T_HOLD, 0), (t + T_HOLD + 0.5e-9, vdd), (t + T_UPDATE, vdd),
                (t + T_UPDATE + 0.5e-9, 0)]
        t += T_UPDATE
    return "PWL(" + " ".join(f"{t:.6e} {v!r}" for t, v in pts) + ")"


def circuit(vdd):
    lines = [f"Vsup vsup 0 dc {vdd!r} {ramp(vdd)}", "Rsup vsup vdd 0.5", "Csup vdd 0 2e-9",
             f"Iref vdd iref dc 10u {iref_wave(10e-6)}", "Rref iref 0 100meg"]
    for b in range(4):  # dc for the replay's operating points; the PWL is set once k is known
        lines += [f"Vt{b} t{b}s 0 dc 0 {ramp(0.0)}", f"Rt{b} t{b}s t{b} 1k"]
    for p in PINS:
        if p.startswith("d"):
            wave = ramp(vdd)
        elif p == "phi":
            wave = phi_wave(vdd)
        else:
            wave = "0"
        lines += [f"Vw{p} {p}w 0 {wave}", f"Vo{p} {p}s {p}w 0", f"R{p} {p}s {p} 1k"]
    lines.append("Xcore vdd 0 iref t0 t1 t2 t3 d0 d1 d2 d3 d4 d5 d6 d7 phi muxen vhold atest "
                 "tdac_core")
    return "\n".join(lines) + "\n" + PAD + COMPARATOR


def settled_from(t, held, final, t_event, lsb):
    """Time after t_event from which every reading in t, held stays within lsb of final."""
    off = np.abs(held - final) > lsb * LSB_V
    if off[-1]:
        raise ValueError(f"the last reading is still {lsb} LSB off")
    i = np.nonzero(off)[0]
    return (t[i[-1] + 1] if i.size else t[0]) - t_event


def main():
    vdd, temp = corner()
    s = Session("powerup", circuit(vdd), includes=CORE)
    try:
        k, v8 = replay(s, vdd, temp)
        for b in range(4):
            level = vdd * ((k >> b) & 1)
            s.cmd(f"alter @vt{b}[pwl] = [ 0 0 {T0:.4e} 0 {T0 + T_RAMP:.4e} {level!r} ]")
        names = ["v(vhold)", "v(vdd)", "v(xcore.iout)", "v(xcore.vbp)", "v(xcore.vbc)", "v(phi)"]
        data = transient(s, T_STOP, names, "powerup.txt", tmax=2e-9)
    finally:
        s.close()
    t = data[:, 0]
    n_upd = int(round((T_STOP - T_FIRST) / T_UPDATE))
    t_reads = np.array([T_FIRST + n * T_UPDATE + READ for n in range(n_upd)])
    held = np.interp(t_reads, t, data[:, 1])
    np.savetxt(os.path.join(os.environ["SIGNOFF_DIR"], "held.txt"),
               np.column_stack([t_reads, held]), header="t_read_s vhold_v")
    t_ramp_end, t_back = T0 + T_RAMP, T_OFF + 2 * T_EDGE_I + T_GONE
    print(f"corner vdd={vdd} temp={temp} trim={k} v8={v8:.6f}; vdd at t=0 {data[0, 2]:.2g} V")
    # two segments: power-up (ramp's end to IREF's fall), IREF's return (to the run's end); the
    # final value of each is its last reading, and its last 2 us show how flat it has come
    for name, t0, t1 in (("power-up", t_ramp_end, T_OFF), ("IREF return", t_back, T_STOP)):
        sel = (t_reads > t0) & (t_reads < t1)
        tr, h = t_reads[sel], held[sel]
        final = h[-1]
        span = np.ptp(h[tr > t1 - 2e-6]) / LSB_V
        times = [settled_from(tr, h, final, t0, lsb) * 1e6 for lsb in (1.0, 0.5, 0.25)]
        print(f"{name}: final {final:.6f} V (last 2 us span {span:.4f} LSB); first reading "
              f"{(h[0] - final) / LSB_V:+.1f} LSB; overshoot {(h - final).max() / LSB_V:+.3f} LSB; "
              "valid within 1 / 0.5 / 0.25 LSB from " + " / ".join(f"{x:.2f}" for x in times)
              + f" us after {'the ramp ends' if t0 == t_ramp_end else 'IREF is back'}")


if __name__ == "__main__":
    main()
```
