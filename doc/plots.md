# The datasheet's plots

doc/plots.py makes the PNGs in doc/img/ from benches' run folders (`make plots` runs the benches
under build/plots/, two ngspice runs at a time, then the script). Each PNG's title names its run
folder and its view. The committed img/dnl_inl.png, img/settle.png and img/droop.png are from
CI's run of commit 78ba96c (runs/ci.md), img/layout.png from the layout of commit a4e0da1 (the
same drawing), and img/fs_temp.png from a run of 2026-12-22 on the files of commit 5b1399f (the
earlier design: one cascode and switch pair a unit, the earlier S/H); the run folders are not
committed (build/ is not).

| PNG | Run (`signoff sim signoff/tdac.toml ...`) | Folder read | View | Figures it shows |
|---|---|---|---|---|
| img/settle.png | CI's run of 78ba96c, then `python3 doc/plots.py --out doc/img --settle <clone>/build/signoff/tdac/spec/settle/ss_cold` | that folder | tdac_array extracted, the other blocks schematic | err_lsb_0_255 = 0.004 LSB, trim 3 |
| img/droop.png | CI's run of 78ba96c, `--droop <clone>/build/signoff/tdac/spec/droop/ff_hot` | that folder | extracted array, other blocks schematic | droop_lsb = 0.026 LSB, trim 14 |
| img/fs_temp.png | `fs --corner tt --samples 0 --at temp=-40,-10,27,55,85 -j 2 --out build/plots/fs_temp` | build/plots/fs_temp/spec/fs/tt_temp_*_vdd_* (15 runs) | extracted array, other blocks schematic | fs_err_pct -3.19 .. +2.68%, trim 8 (picked at 27 C) |
| img/layout.png | `make layout`, then `$PYTHON_EXE doc/plots.py --render-layout build/gds/tdac_array.gds build/plots/layout` | build/plots/layout | drawn layout (GDS of layout/tdac_array.py) | 103.5 x 277.6 um (the per-bit array with its n-tap shield, commit a4e0da1) |
| img/dnl_inl.png | the CI run of commit 78ba96c (`CI=true bash .ci/run` in a fresh clone, 2026-12-23; runs/ci.md), then `python3 doc/plots.py --out doc/img --sweep <clone>/build/signoff/tdac/spec/sweep/*/` | the 91 sweep folders of that run (the title shows the clone's path) | extracted array, other blocks schematic | worst DNL of 91 dies: 0.337 LSB at ss_cold sample 19 (INL of that die 0.209 LSB) |

**DNL and INL (dnl_inl.png).** The script picks, among the sweep run folders it is given, the die
with the largest DNL, from each folder's levels.txt (code 0..255 and the static level of IOUT,
written by benches/sweep.py), through tools/measure.py's dnl_inl.

Commands, from the project's root:

    make plots                         # the benches above (the sweep on PLOT_DIES=4 dies and the
                                       # nominal one at ss_cold), then every PNG
    python3 doc/plots.py --out doc/img --settle DIR --droop DIR --fs DIR... --sweep DIR... --layout RAWDIR
    $PYTHON_EXE doc/plots.py --render-layout build/gds/tdac_array.gds RAWDIR    # the klayout step
