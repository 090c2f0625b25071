"""doc/plots.py's measurement: reading run folders, the worst die, fs points."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plots  # noqa: E402

L = 1.0 / 256
CASE = os.path.join(ROOT, "tests", "cases", "sweep_die")


def ramp_with_step(j, step):
    """Levels of codes 0..255 (V): step j..j+1 is `step` LSB, the others share the rest of 255."""
    d = np.full(255, (255 - step) / 254)
    d[j] = step
    return np.concatenate([[0.0], np.cumsum(d)]) * L


def write_levels(path, v, header="# code  v(iout) (V)"):
    with open(path, "w") as f:
        if header:
            f.write(header + "\n")
        for c, x in enumerate(v):
            f.write(f"{c} {x:.12e}\n")


def case_levels():
    """The generator of tests/cases/sweep_die/levels.txt: a 1.5 LSB step at 127 -> 128."""
    return ramp_with_step(127, 1.5)


def test_case_file_is_its_generators():
    assert np.allclose(plots.read_levels(os.path.join(CASE, "levels.txt")), case_levels(),
                       rtol=0, atol=1e-12)


def test_worst_die_known_answer_on_the_case():
    folder, dnl, inl, d, i, n = plots.worst_die([CASE])
    assert (folder, n) == (CASE, 1)
    assert dnl == pytest.approx(0.5, abs=1e-6) and d[127] == pytest.approx(0.5, abs=1e-6)
    assert inl == pytest.approx(0.25, abs=1e-6)
    assert i[127] == pytest.approx(-0.25, abs=1e-6) and i[128] == pytest.approx(0.25, abs=1e-6)
    assert d.size == 255 and i.size == 256


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_die_either_order(tmp_path, order):
    dies = []
    for name, j, step in (("small", 40, 1.3), ("large", 200, 0.2)):   # DNL 0.3 and 0.8
        folder = tmp_path / name
        folder.mkdir()
        write_levels(folder / "levels.txt", ramp_with_step(j, step))
        dies.append(str(folder))
    folder, dnl, _, d, _, n = plots.worst_die([dies[k] for k in order])
    assert folder == dies[1] and n == 2
    assert dnl == pytest.approx(0.8, abs=1e-6) and d[200] == pytest.approx(-0.8, abs=1e-6)


@pytest.mark.parametrize("garble", ["missing", "short", "three columns", "text", "nan",
                                    "codes out of order", "falling"])
def test_levels_bad_input_fails(tmp_path, garble):
    v = ramp_with_step(10, 1.0)
    path = tmp_path / "levels.txt"
    if garble != "missing":
        write_levels(path, v[::-1] if garble == "falling" else v)
        lines = path.read_text().splitlines()
        if garble == "short":
            lines = lines[:-1]
        elif garble == "three columns":
            lines[5] += " 0"
        elif garble == "text":
            lines[5] = "4 abc"
        elif garble == "nan":
            lines[5] = "4 nan"
        elif garble == "codes out of order":
            lines[5], lines[6] = lines[6], lines[5]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        plots.worst_die([str(tmp_path)])


def test_worst_die_needs_a_folder():
    with pytest.raises(ValueError):
        plots.worst_die([])


def run_folder(path, label, temp, vdd, figures, extracted=False):
    path.mkdir(parents=True)
    (path / "header.spice").write_text(f"* {label}\n.temp {temp}\n.param vdd={vdd}\n")
    (path / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
    (path / "cells.spice").write_text("* tdac_array, extracted by Magic\n" if extracted else "*\n")
    return str(path)


def test_point_figures_view(tmp_path):
    f = run_folder(tmp_path / "a", "tt temp=-40.0 vdd=1.62", -40.0, 1.62,
                   {"fs_err_pct": -3.2, "trim_code": 8}, extracted=True)
    assert plots.point(f) == {"label": "tt temp=-40.0 vdd=1.62", "temp": -40.0, "vdd": 1.62}
    assert plots.figures(f) == {"fs_err_pct": -3.2, "trim_code": 8.0}
    assert plots.view(f).startswith("extracted array")
    assert plots.view(CASE) == "schematic"


def test_fs_points_grouped_and_sorted(tmp_path):
    folders = [run_folder(tmp_path / f"p{n}", f"tt temp={t} vdd={v}", t, v,
                          {"fs_err_pct": e, "trim_code": 8})
               for n, (t, v, e) in enumerate([(85, 1.8, 2.6), (-40, 1.8, -3.1), (27, 1.62, -0.5)])]
    pts = plots.fs_points(folders)
    assert list(pts) == [1.62, 1.8]
    assert pts[1.8] == [(-40.0, -3.1, 8.0), (85.0, 2.6, 8.0)]
    with pytest.raises(ValueError):   # the same point twice
        plots.fs_points(folders + [folders[0]])


@pytest.mark.parametrize("garble", ["no header", "no temp", "no figures", "no fs_err"])
def test_run_folder_bad_input_fails(tmp_path, garble):
    f = run_folder(tmp_path / "a", "tt", 27, 1.8, {"fs_err_pct": 0.1, "trim_code": 8})
    if garble == "no header":
        os.remove(os.path.join(f, "header.spice"))
    elif garble == "no temp":
        (tmp_path / "a" / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    elif garble == "no figures":
        (tmp_path / "a" / "command.log").write_text("fs: ngspice stopped\n")
    else:
        (tmp_path / "a" / "command.log").write_text("trim_code = 8\n")
    with pytest.raises(ValueError):
        plots.fs_points([f])


def test_read_wave(tmp_path):
    (tmp_path / "w.txt").write_text(" time v(vhold)\n0 0.1\n1e-9 0.2\n2e-9 0.3\n")
    assert plots.read_wave(str(tmp_path), "w.txt", ["v(vhold)"]).shape == (3, 2)
    for text in (" time v(atest)\n0 0.1\n1e-9 0.2\n", " time v(vhold)\n0 0.1\n0 0.2\n",
                 " time v(vhold)\n0 0.1\n1e-9 x\n", " time v(vhold)\n0 0.1\n"):
        (tmp_path / "w.txt").write_text(text)
        with pytest.raises(ValueError):
            plots.read_wave(str(tmp_path), "w.txt", ["v(vhold)"])
    with pytest.raises(ValueError):
        plots.read_wave(str(tmp_path), "none.txt", ["v(vhold)"])


def test_cli_fails_on_missing_folders(tmp_path):
    out = tmp_path / "img"
    assert plots.main(["--out", str(out), "--sweep", str(tmp_path / "none"),
                       "--fs", str(tmp_path / "none")]) == 1
    assert not out.exists() or not any(out.iterdir())
    assert plots.main(["--out", str(out)]) == 1
