"""Datasheet plots: small PNGs from benches' run folders.

    python3 doc/plots.py --out doc/img [--sweep DIR ...] [--settle DIR] [--droop DIR]
                         [--fs DIR ...] [--layout RAWDIR]
    $PYTHON_EXE doc/plots.py --render-layout GDS RAWDIR     (the klayout step, before --layout)

A run folder is one point of `signoff sim` (build/.../spec/BENCH/POINT/): header.spice names the
point, command.log holds the figures the bench printed, cells.spice says whether the array was
extracted. Every plot is read from those files, never from typed-in figures, and its title names
the folder and the view (schematic or extracted array). `make plots` runs the benches and this.

- --sweep: sweep runs; the die with the largest DNL (from each levels.txt, tools.measure.dnl_inl)
  gives dnl_inl.png.
- --settle: a settle run; settle.png, VHOLD through its five updates and the end of the 0 -> 255
  sample phase.
- --droop: a droop run; droop.png, VHOLD while held in both directions.
- --fs: fs runs at several temperatures (and supplies); fs_temp.png, fs_err_pct against temperature.
- --layout: the folder that --render-layout wrote; layout.png with the layers' legend.
Anything missing or garbled is an error: the script exits 1 and names it.
"""
import argparse
import json
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches")]

from tools.measure import dnl_inl, LSB_V  # noqa: E402

SIZE = (6.4, 4.0)   # inches at 100 dpi: 640 x 400 px
DPI = 100
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# --- Run folders ---
def shown(path):
    """A path as the titles show it: from the project's root where it lies inside."""
    path = os.path.abspath(path)
    rel = os.path.relpath(path, ROOT)
    return path if rel.startswith("..") else rel


def _read(folder, name):
    path = os.path.join(folder, name)
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise ValueError(f"{path}: {e.strerror}") from None


def point(folder):
    """The run's point: {'label': 'tt temp=-40.0 vdd=1.62', 'temp': -40.0, 'vdd': 1.62}."""
    text = _read(folder, "header.spice")
    first = text.splitlines()[0] if text else ""
    temp = re.search(rf"^\.temp\s+({NUMBER})\s*$", text, re.M)
    vdd = re.search(rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", text, re.M)
    if not first.startswith("* ") or not temp or not vdd:
        raise ValueError(f"{folder}/header.spice: no point, .temp or vdd")
    return {"label": first[2:].strip(), "temp": float(temp.group(1)), "vdd": float(vdd.group(1))}


def figures(folder):
    """The figures a command bench printed ('name = number' lines of command.log)."""
    found = dict((m.group(1), float(m.group(2))) for m in re.finditer(
        rf"^(\w+) = ({NUMBER})\s*$", _read(folder, "command.log"), re.M))
    if not found:
        raise ValueError(f"{folder}/command.log: no figures")
    return found


def view(folder):
    """Which netlist the run simulated: the array extracted or every block as schematic."""
    cells = _read(folder, "cells.spice")
    if re.search(r"^\* tdac_array, extracted", cells, re.M):
        return "extracted array, other blocks schematic"
    return "schematic"


def read_levels(path):
    """The sweep's levels.txt: code 0..255 and the static level (V) on each line, in order; '#'
    lines and one header line of names are skipped. Returns the 256 levels."""
    try:
        with open(path) as f:
            lines = [ln for ln in f if ln.strip() and not ln.lstrip().startswith("#")]
    except OSError as e:
        raise ValueError(f"{path}: {e.strerror}") from None
    if lines and not re.match(rf"\s*{NUMBER}\s", lines[0]):
        lines = lines[1:]   # a header of column names
    rows = []
    for n, ln in enumerate(lines):
        parts = ln.split()
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise ValueError(f"{path}: line {n + 1} is not two numbers: {ln.strip()!r}") from None
        if len(parts) != 2:
            raise ValueError(f"{path}: line {n + 1} has {len(parts)} columns, not 2")
    a = np.array(rows, dtype=float).reshape(-1, 2)
    if a.shape[0] != 256 or not np.array_equal(a[:, 0], np.arange(256)):
        raise ValueError(f"{path}: need codes 0..255 in order, got {a.shape[0]} lines")
    if not np.all(np.isfinite(a[:, 1])):
        raise ValueError(f"{path}: a level is not finite")
    return a[:, 1]


def read_wave(folder, name, columns):
    """A waveform file that benches/session.py's waves() wrote: time, then the named columns."""
    path = os.path.join(folder, name)
    try:
        with open(path) as f:
            head = f.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise ValueError(f"{path}: {e}") from None
    want = ["time", *columns]
    if head != want or data.shape[1] != len(want) or data.shape[0] < 2:
        raise ValueError(f"{path}: expected columns {want}, got {head} and {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: not finite or time not increasing")
    return data


def worst_die(folders):
    """Among sweep run folders, the die with the largest DNL (the first on a tie).
    Returns (folder, dnl_max, inl_max, dnl per step, inl per code, number of dies)."""
    if not folders:
        raise ValueError("no sweep run folders")
    best = None
    for folder in folders:
        dnl, inl, d, i = dnl_inl(read_levels(os.path.join(folder, "levels.txt")))
        if best is None or dnl > best[1]:
            best = (folder, dnl, inl, d, i)
    return (*best, len(folders))


# --- Plots ---
def _figure(nrows=1, ncols=1, **kw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "axes.labelsize": 8})
    fig, ax = plt.subplots(nrows, ncols, figsize=SIZE, dpi=DPI, **kw)
    return plt, fig, ax


def _save(plt, fig, out, title, tight=True):
    fig.suptitle(title, fontsize=8)
    if tight:
        fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    print(f"wrote {shown(out)}")


def plot_dnl_inl(folders, out):
    folder, dnl, inl, d, i, n = worst_die(folders)
    plt, fig, (a1, a2) = _figure(2, 1, sharex=True)
    a1.vlines(np.arange(255) + 0.5, 0, d, lw=0.8)
    a1.axhline(0, color="k", lw=0.5)
    a1.set_ylabel("DNL (LSB)")
    a1.set_title(f"DNL max {dnl:.3f} LSB (limit 0.8, stretch 0.5)", loc="left")
    a2.plot(np.arange(256), i, lw=0.9)
    a2.axhline(0, color="k", lw=0.5)
    a2.set_ylabel("INL, endpoint (LSB)")
    a2.set_xlabel("code")
    a2.set_title(f"INL max {inl:.3f} LSB (limit 1.0)", loc="left")
    a2.set_xlim(0, 255)
    _save(plt, fig, out, f"Static sweep, worst DNL of {n} dies: {point(folder)['label']}, "
          f"{view(folder)}\n{shown(folder)}")


def plot_settle(folder, out):
    from settle import CODES
    from tdac_bench import T_SETTLE, T_UPDATE, update_start
    data = read_wave(folder, "settle.txt", ["v(vhold)"])
    t, v = data[:, 0], data[:, 1]
    fig_vals, p = figures(folder), point(folder)
    plt, fig, (a1, a2) = _figure(1, 2, gridspec_kw={"width_ratios": [3, 2]})
    for n in range(len(CODES)):
        a1.axvspan((update_start(n) + T_SETTLE) * 1e9, (update_start(n) + T_UPDATE) * 1e9,
                   color="0.9", lw=0)
        a1.text((update_start(n) + T_SETTLE / 2) * 1e9, 1.04, str(CODES[n]), ha="center")
    a1.plot(t * 1e9, v, lw=0.9)
    a1.set_xlabel("time (ns); grey: sample phase; code above each update")
    a1.set_ylabel("VHOLD (V)")
    a1.set_ylim(-0.05, 1.1)
    # the 0 -> 255 step: update 1's sample phase, read 0.5 ns before PHI falls
    t0, t1 = update_start(1) + T_SETTLE, update_start(2)
    read = t1 - 0.5e-9
    w = (t >= t0 + 40e-9) & (t <= t1)
    held = np.interp(read, t, v)
    a2.plot((t[w] - t0) * 1e9, (v[w] - held) / LSB_V, lw=0.9)
    a2.axhline(0, color="k", lw=0.5)
    a2.axvline((read - t0) * 1e9, color="r", lw=0.6, ls="--")
    a2.set_xlabel("time into the 0 -> 255 sample phase (ns)")
    a2.set_ylabel(f"VHOLD - held reading {held:.4f} V (LSB)")
    a2.set_title(f"err_lsb_0_255 = {fig_vals['err_lsb_0_255']:.3f} LSB (limit 0.5)", loc="left")
    _save(plt, fig, out, f"settle: VHOLD through a full-scale step, {p['label']}, trim "
          f"{fig_vals['trim_code']:.0f}, {view(folder)}\n{shown(folder)}")


def plot_droop(folder, out):
    from droop import FALLS
    data = read_wave(folder, "droop.txt", ["v(vhold)"])
    t, v = data[:, 0], data[:, 1]
    fig_vals, p = figures(folder), point(folder)
    plt, fig, ax = _figure()
    for fall, what in zip(FALLS, ("holds code 0, node rises to 255", "holds 255, node falls to 0")):
        w = (t >= fall + 5e-9) & (t <= fall + 205e-9)
        ref = np.interp(fall + 5e-9, t, v)
        ax.plot((t[w] - fall) * 1e9, (v[w] - ref) / LSB_V, lw=0.9,
                label=f"C_H {what} ({ref:.3f} V)")
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("time after PHI falls (ns); the DAC node steps at +5 ns")
    ax.set_ylabel("VHOLD - VHOLD(+5 ns) (LSB)")
    ax.set_title(f"droop_lsb = {fig_vals['droop_lsb']:.3f} LSB (limit 0.25 LSB)", loc="left")
    ax.legend(loc="best")
    _save(plt, fig, out, f"droop: held level over 200 ns of hold, {p['label']}, trim "
          f"{fig_vals['trim_code']:.0f}, {view(folder)}\n{shown(folder)}")


def fs_points(folders):
    """{vdd: [(temp, fs_err_pct, trim_code), ...] by temperature} from fs run folders; a point
    given twice is an error."""
    if not folders:
        raise ValueError("no fs run folders")
    out, seen = {}, set()
    for folder in folders:
        p, f = point(folder), figures(folder)
        key = (p["vdd"], p["temp"])
        if key in seen:
            raise ValueError(f"{folder}: {p['label']} given twice")
        seen.add(key)
        if "fs_err_pct" not in f or "trim_code" not in f:
            raise ValueError(f"{folder}/command.log: no fs_err_pct or trim_code")
        out.setdefault(p["vdd"], []).append((p["temp"], f["fs_err_pct"], f["trim_code"]))
    return {vdd: sorted(pts) for vdd, pts in sorted(out.items())}


def plot_fs_temp(folders, out):
    pts = fs_points(folders)
    views = {view(f) for f in folders}
    corners = {point(f)["label"].split()[0] for f in folders}
    plt, fig, ax = _figure()
    ax.axhspan(-1.5, 1.5, color="0.92", lw=0)
    for vdd, rows in pts.items():
        temp, err, _ = zip(*rows)
        ax.plot(temp, err, marker="o", ms=3, lw=0.9, label=f"VDD {vdd:.2f} V")
    trims = sorted({int(k) for rows in pts.values() for _, _, k in rows})
    ax.axvline(27, color="k", lw=0.5, ls=":")
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("temperature (C); trim picked by the tester's reading at 27 C, 1.80 V")
    ax.set_ylabel("full-scale error of the held level (%)")
    ax.set_title(f"grey: +/-1.5% (the row at 27 C); trim code {', '.join(map(str, trims))}",
                 loc="left")
    ax.legend(loc="upper left")
    common = os.path.commonpath([os.path.abspath(f) for f in folders])
    _save(plt, fig, out, f"fs: full scale against temperature, {', '.join(sorted(corners))}, "
          f"{'; '.join(sorted(views))}\n{shown(common)} ({len(folders)} runs)")


# klayout's stipples: 1 outline, 0 solid, 4 and 8 hatches, 2 dots
HATCH = {(64, 20): 1, (93, 44): 1, (94, 20): 1, (95, 20): 1, (125, 44): 1,
         (67, 20): 2, (68, 20): 4, (69, 20): 8, (70, 20): 5}


def render_layout(gds, raw):
    """The klayout step ($PYTHON_EXE): the array turned 90 degrees to fit a wide picture, each
    layer in its own colour, into RAW/layout_raw.png, and the legend into RAW/layers.json."""
    import klayout.db as db
    import klayout.lay as lay
    if not os.path.isfile(gds):
        raise ValueError(f"{gds}: no such file")
    os.makedirs(raw, exist_ok=True)
    ly = db.Layout()
    ly.read(gds)
    tops = ly.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells")
    turned = ly.create_cell("tdac_array_turned")
    turned.insert(db.CellInstArray(tops[0].cell_index(), db.Trans(db.Trans.R90)))
    turned_gds = os.path.join(raw, "turned.gds")
    ly.write(turned_gds)
    view = lay.LayoutView()
    view.load_layout(turned_gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                                       "klayout", "tech", "sky130A.lyp"))
    view.remove_unused_layers()
    # tab10 and its light half: the drawn layers in a fixed order, so colours repeat run to run
    palette = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2",
               "#7f7f7f", "#bcbd22", "#17becf", "#aec7e8", "#ffbb78", "#98df8a", "#ff9896",
               "#c5b0d5", "#c49c94", "#f7b6d2", "#dbdb8d", "#9edae5", "#393b79"]
    legend, it, n = [], view.begin_layers(), 0
    while not it.at_end():
        props = it.current().dup()
        src = props.source
        if props.source_datatype in (5,) or props.source_layer == 235:
            props.visible = False     # text labels and the boundary
        else:
            colour = palette[n % len(palette)]
            rgb = int(colour[1:], 16)
            props.fill_color = props.frame_color = rgb
            # wells and implants as outlines, devices filled, wiring hatched so what lies
            # under it shows
            props.dither_pattern = HATCH.get((props.source_layer, props.source_datatype), 0)
            props.visible = True
            name = props.name or src
            legend.append({"name": name.split(" ")[0].split(".")[0], "colour": colour,
                           "layer": f"{props.source_layer}/{props.source_datatype}"})
            n += 1
        view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    png = os.path.join(raw, "layout_raw.png")
    view.save_image_with_options(png, 640, 240, 0, 2, 0, db.DBox(), False)
    with open(os.path.join(raw, "layers.json"), "w") as f:
        json.dump({"gds": shown(gds), "layers": legend,
                   "size_um": [round(tops[0].dbbox().width(), 2),
                               round(tops[0].dbbox().height(), 2)]}, f, indent=1)
    print(f"wrote {shown(png)}")


def plot_layout(raw, out):
    try:
        with open(os.path.join(raw, "layers.json")) as f:
            info = json.load(f)
    except (OSError, ValueError) as e:
        raise ValueError(f"{raw}/layers.json: {e}") from None
    import matplotlib.patches as mpatches
    plt, fig, ax = _figure()
    img = plt.imread(os.path.join(raw, "layout_raw.png"))
    ax.set_position([0.0, 0.22, 1.0, 0.66])
    ax.imshow(img, interpolation="antialiased")
    ax.set_axis_off()
    handles = [mpatches.Patch(color=lay["colour"], label=f"{lay['name']} {lay['layer']}")
               for lay in info["layers"]]
    fig.legend(handles=handles, loc="lower center", ncol=6, fontsize=7, frameon=False)
    w, h = info["size_um"]
    _save(plt, fig, out, f"tdac_array, drawn layout (turned 90 degrees): {w:.1f} x {h:.1f} um, "
          f"16 x 16 units in a ring of dummies\n{info['gds']} (layout/tdac_array.py)", tight=False)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "img"))
    ap.add_argument("--sweep", nargs="+", default=[])
    ap.add_argument("--settle")
    ap.add_argument("--droop")
    ap.add_argument("--fs", nargs="+", default=[])
    ap.add_argument("--layout")
    ap.add_argument("--render-layout", nargs=2, metavar=("GDS", "RAWDIR"))
    a = ap.parse_args(argv)
    if a.render_layout:
        try:
            render_layout(*a.render_layout)
        except ValueError as e:
            print(f"plots: {e}", file=sys.stderr)
            return 1
        return 0
    jobs = [(a.sweep, plot_dnl_inl, "dnl_inl.png"), (a.settle, plot_settle, "settle.png"),
            (a.droop, plot_droop, "droop.png"), (a.fs, plot_fs_temp, "fs_temp.png"),
            (a.layout, plot_layout, "layout.png")]
    jobs = [j for j in jobs if j[0]]
    if not jobs:
        print("plots: no run folders given", file=sys.stderr)
        return 1
    os.makedirs(a.out, exist_ok=True)
    failed = 0
    for given, plot, name in jobs:   # every plot that can be made is; any that can't fails the run
        try:
            plot(given, os.path.join(a.out, name))
        except (ValueError, KeyError) as e:
            print(f"plots: {name} not made: {e}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
