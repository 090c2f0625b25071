"""model_mc: DNL and INL of the model's equations over 1,000 mismatch dies a corner (`make model-mc`).

Input: the run folder of `signoff sim signoff/tdac.toml model_bits --corner C --samples N`, whose
every run (a corner and a fixed-seed mismatch sample) leaves bits.params: that die's bit currents
and output conductances at v_ref and its load, trimmed as the tester trims it (benches/model.py,
part bits). Per corner:
- the nominal die: the mean of the N dies' parameters;
- sigma_u, the relative spread of one unit's current: the die's common gain (reference, trim)
  taken out by normalising each die's bits to its full scale, each bit k of 2^k units then varies
  by Var(d_k) = sigma_u^2 (1/2^k - 2 w_k/2^k + sum_j w_j^2/2^j), w_k its share of full scale;
  sigma_u^2 is the pooled sum of squares over the pooled factor (unit_sigma);
- DIES dies: every unit draws N(1, sigma_u), bit k scales by the mean of its 2^k draws, and the
  model's settled levels (tools/model_fit.static_levels) give DNL and INL (tools/measure.dnl_inl);
- the N block-run dies themselves through the same equations, as a check of the spread.
Writes a markdown report (mean, sigma, worst of DNL and INL a corner). Generated: not edited.

CLI: python3 tools/model_mc.py RUN_FOLDER REPORT.md ["what was run"]
"""
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools import model_fit as mf  # noqa: E402
from tools.measure import _array, dnl_inl  # noqa: E402

DIES = 1000
SEED = 20261222   # numpy's default_rng; corner n draws from SEED + n
CORNERS = ["tt", "ss_cold", "ff_hot"]
UNITS = 2 ** np.arange(8)


def unit_sigma(bits):
    """Relative sigma of one unit's current from an (N dies, 8 bits) array of bit currents, the
    dies' common gain taken out (see the module's text)."""
    b = np.asarray(bits, dtype=float)
    if b.ndim != 2 or b.shape[1] != 8 or b.shape[0] < 3 or not np.all(np.isfinite(b)):
        raise ValueError(f"bits: need (N >= 3, 8) finite currents, got shape {b.shape}")
    if not np.all(b > 0):
        raise ValueError("bits: every current must be positive")
    mean = b.mean(axis=0)
    fs = b.sum(axis=1)
    w = mean / fs.mean()
    d = (b / mean) / (fs / fs.mean())[:, None] - 1
    factor = 1 / UNITS - 2 * w / UNITS + np.sum(w ** 2 / UNITS)
    return float(np.sqrt(np.sum(d ** 2) / ((b.shape[0] - 1) * np.sum(factor))))


def nominal(dies):
    """The mean die of a list of parameter dicts (tools/model_fit.BIT_NAMES)."""
    if not dies:
        raise ValueError("no dies")
    p = {n: float(np.mean([d[n] for d in dies])) for n in mf.BIT_NAMES}
    # static_levels scales by gain_trim[trim] / gain_trim[trim_code]: the measured die as it is
    p.update(trim_code=0, gain_trim0=1.0)
    return p


def levels(p):
    """The model's settled levels of a die p (BIT_NAMES), trim as measured."""
    return mf.static_levels({**p, "trim_code": 0, "gain_trim0": 1.0}, trim=0)


def mc(p, sigma_u, dies=DIES, seed=SEED):
    """(dnl, inl) arrays of `dies` dies drawn about die p with unit sigma sigma_u."""
    if not 0 <= sigma_u < 0.2:
        raise ValueError(f"sigma_u = {sigma_u} is not a unit's relative spread")
    rng = np.random.default_rng(seed)
    edges = np.concatenate([[0], np.cumsum(UNITS)])
    dnl, inl = np.empty(dies), np.empty(dies)
    for n in range(dies):
        u = rng.normal(1.0, sigma_u, 255)
        f = np.array([u[edges[k]:edges[k + 1]].mean() for k in range(8)])
        dnl[n], inl[n], _, _ = dnl_inl(mf.static_levels({**p, "trim_code": 0, "gain_trim0": 1.0},
                                                        trim=0, i_scale=f))
    return dnl, inl


def stats(x):
    """(mean, sigma, worst) of a set of magnitudes."""
    x = _array(x, "x", 2)
    return float(x.mean()), float(x.std(ddof=1)), float(x.max())


def read_run(folder):
    """{corner: [(path, seed, params)]} of every bits.params under a run folder."""
    out = {}
    for path in sorted(glob.glob(os.path.join(folder, "**", "bits.params"), recursive=True)):
        with open(path) as f:
            head = f.readline()
        m = re.search(r"corner (\S+), seed (\S+),", head)
        if not m:
            raise ValueError(f"{path}: no corner and seed in its first line: {head!r}")
        out.setdefault(m.group(1), []).append(
            (path, m.group(2), mf.read_params(path, mf.BIT_NAMES)))
    if not out:
        raise ValueError(f"no bits.params under {folder}")
    return out


def report(folder, what):
    run = read_run(folder)
    rows, lines = [], []
    for n, corner in enumerate(CORNERS):
        if corner not in run:
            continue
        dies = [p for _, _, p in run[corner]]
        seeds = sorted({s for _, s, _ in run[corner]}, key=lambda x: (len(x), x))
        if len(dies) < 3:
            raise ValueError(f"{corner}: {len(dies)} block dies, need at least 3")
        sig = unit_sigma([[d[f"i_bit{k}"] for k in range(8)] for d in dies])
        p = nominal(dies)
        dnl, inl = mc(p, sig, DIES, SEED + n)
        own = np.array([dnl_inl(levels(d))[:2] for d in dies])
        over = (int(np.sum(dnl > 0.5)), int(np.sum(dnl > 0.8)), int(np.sum(inl > 1.0)))
        rows.append((corner, len(dies), sig, stats(dnl), stats(inl), stats(own[:, 0]),
                     stats(own[:, 1]), seeds, SEED + n, over))
    if not rows:
        raise ValueError(f"none of the corners {CORNERS} under {folder}")
    lines += ["# DNL and INL over 1,000 mismatch dies, from the model's equations",
              "",
              "Generated by tools/model_mc.py (`make model-mc`); not edited by hand.",
              "",
              f"What was run: {what}",
              "",
              "Method: each corner's block dies (`model_bits`: tdac_ref, tdac_drv, the extracted",
              "tdac_array and tdac_load, trimmed as the tester trims, each bit alone into a forced DAC",
              "node) give the nominal die (their mean) and sigma_u, one unit's relative current spread",
              "with each die's common gain taken out. 1,000 dies then draw every unit's current from",
              "N(1, sigma_u) (numpy default_rng, seed in the table); each die's settled levels come",
              "from the model's equations (V = r_load sum_on I_k(V), output conductance in) and give",
              "endpoint DNL and INL (tools/measure.py). The block dies themselves through the same",
              "equations are the last columns. Figures are from the model, not from transistor",
              "transients; held-level effects (pedestal, settling) are linear or absent here.",
              "",
              "| Corner | Block dies (signoff seeds) | sigma_u | MC seed | DNL mean / sigma / worst "
              "(LSB) | INL mean / sigma / worst (LSB) | Dies of 1,000 with DNL > 0.5, DNL > 0.8, "
              "INL > 1.0 | Block dies: DNL worst, INL worst (LSB) |",
              "|---|---|---|---|---|---|---|---|"]
    for c, n, sig, d, i, od, oi, seeds, seed, over in rows:
        lines.append(f"| {c} | {n} ({', '.join(seeds)}) | {100 * sig:.3f}% | {seed} | "
                     f"{d[0]:.3f} / {d[1]:.3f} / {d[2]:.3f} | {i[0]:.3f} / {i[1]:.3f} / {i[2]:.3f} "
                     f"| {over[0]}, {over[1]}, {over[2]} | {od[2]:.3f}, {oi[2]:.3f} |")
    missing = [c for c in CORNERS if c not in run]
    if missing:
        lines += ["", f"Not run: {', '.join(missing)}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        text = report(argv[0], argv[2] if len(argv) == 3 else "(not given)")
    except (ValueError, OSError) as e:
        print(f"model_mc: {e}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as f:
        f.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
