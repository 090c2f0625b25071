"""fs_scan: full-scale error of the held level after trim, the platform's IREF stepped over the
whole trim range at tt (design review of the first cut, finding B).

Row fs_iref_scan (tt, at part = 0, 1, 2): fs_err_worst_pct, the largest abs(fs_err) of the part's
points (<= 1.5%, the specification's full-scale row). The three corners give the trim only three
load values; here IREF, which scales full scale as the load's spread does, goes from 0.85 to 1.15
of 10 uA in 63 equal ratio steps of 0.489%, under a fifth of the smallest trim step (2.46%), so
every trim code's pick boundary is crossed within a fifth of a step. Each point is a die of its
own: the tester is replayed at that IREF (27 C, 1.80 V, trim 8; tools/trim.py with the measured
ATEST offset), then the held level after a full-scale step is read exactly as benches/fs.py reads
it. The part's points are every third one (part, part + 3, ...), so the three parts, which
signoff runs side by side, cover the range evenly and take equal time.
Also prints, for the worst point, its signed error, IREF scale and trim code, the part's signed
extremes and its number of points; each point's line goes to stderr (the run's log).
One session runs the part's 21 points (~14 s a point with KLU at tt: ~5 core-minutes a part).
"""
import os
import sys

from tdac_bench import alter_pwl, corner, replay, report, run, Session, circuit, CORE, SpiceError
from fs import held_full_scale, waves
from tools.measure import fs_err_pct, geometric_steps, worst_magnitude

IREF_A = 10e-6
SCALE_LO, SCALE_HI = 0.85, 1.15
MAX_STEP = 0.0049  # a fifth of the smallest trim step, 2.46% (bench trim at tt), rounded down
PARTS = 3


def points(part):
    """IREF scales of one part: every PARTS-th point of the whole scan, from `part`."""
    if part not in range(PARTS):
        raise ValueError(f"part must be 0..{PARTS - 1}, got {part!r}")
    return [float(x) for x in geometric_steps(SCALE_LO, SCALE_HI, MAX_STEP)[part::PARTS]]


def main():
    try:
        part = int(os.environ.get("SIGNOFF_PART", ""))
    except ValueError:
        raise SpiceError("$SIGNOFF_PART is not set to a part number: run this bench through "
                         "signoff with at = {part = [0, 1, 2]}") from None
    scales = points(part)
    vdd, temp = corner()
    s = Session("fs_scan", circuit(vdd, waves()), includes=CORE)
    errs, codes = [], []
    try:
        for n, scale in enumerate(scales):
            s.alter_dc("iref", IREF_A * scale)
            k, v8 = replay(s, vdd, temp)
            held, v_iref = held_full_scale(s, vdd, f"fs_scan_{n}.txt")
            s.cmd("destroy all")  # one transient's vectors at a time
            errs.append(fs_err_pct(held))
            codes.append(k)
            print(f"fs_scan: iref_scale {scale:.5f} v_atest_trim8 {v8:.6f} trim {k} "
                  f"held {held:.6f} fs_err_pct {errs[-1]:+.4f} v_iref {v_iref:.4f}",
                  file=sys.stderr)
    finally:
        s.close()
    i, worst = worst_magnitude(errs)
    report(fs_err_worst_pct=abs(worst), fs_err_at_worst_pct=worst, iref_scale_at_worst=scales[i],
           trim_at_worst=codes[i], fs_err_min_pct=min(errs), fs_err_max_pct=max(errs),
           points=len(errs))


if __name__ == "__main__":
    run(main, "fs_scan")
