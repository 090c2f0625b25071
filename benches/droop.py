"""droop: the held level over 200 ns of hold while the DAC node steps full scale (design-review R5).

Row: droop (ff_hot). Prints droop_lsb, the worst |VHOLD(t) - VHOLD(PHI fall + 5 ns)| from PHI fall
+ 5 ns to + 205 ns, in LSB, over both directions: C_H holds code 0 while the node rises to 255,
and holds 255 while the node falls to 0 (droop_up_lsb, droop_down_lsb). Also trim_code, v_iref.
The window starts 5 ns after PHI falls, so the pedestal is not counted; the node steps 5 ns after
PHI falls, so the open switch has the full 1 V across it for the whole window.
After the tester's replay (benches/tdac_bench.py): PHI high 20..200 ns at code 0, falls at 200 ns,
code 255 at 205 ns, PHI low until 450 ns; PHI high 450..650 ns (C_H takes 255), falls at 650 ns,
code 0 at 655 ns, PHI low to the end of the run, 5 ns after the second window (860 ns).
"""
from tdac_bench import report, run, start, T_CODE, transient
from tools.measure import droop_lsb

FALLS = (200e-9, 650e-9)
WAVES = {"phi": [(20e-9, 1), (FALLS[0], 0), (450e-9, 1), (FALLS[1], 0)]}
for _k in range(8):
    WAVES[f"d{_k}"] = [(FALLS[0] + T_CODE, 1), (FALLS[1] + T_CODE, 0)]


def main():
    s, vdd, temp, k, v8 = start("droop", waves=WAVES)
    try:
        data = transient(s, FALLS[1] + 210e-9, ["v(vhold)"], "droop.txt", tmax=1e-9)
        v_iref = s.value("v(iref)[0]")  # at t = 0: the run's corner
    finally:
        s.close()
    t, v = data[:, 0], data[:, 1]
    up, down = (droop_lsb(t, v, f + 5e-9, f + 205e-9) for f in FALLS)
    report(droop_lsb=max(up, down), droop_up_lsb=up, droop_down_lsb=down, trim_code=k,
           v_iref=v_iref)


if __name__ == "__main__":
    run(main, "droop")
