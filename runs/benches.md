# Bench times

Each bench timed once with `signoff sim CONFIG BENCH --corner C --samples 0` while building, on
this machine (8 cores; one ngspice thread a run), schematic netlists, 2026-12-21. The configuration
was a working copy with the same cells and benches as signoff/tdac.toml. Budgets from the
architecture (R7).

| Bench | Corner | Wall time | Budget | Note |
|---|---|---|---|---|
| sweep | tt | 2 min 42 s a die | 60 s a die | over budget: one stepped transient of 256 codes, 100 ns each (doc/failures.md, 14-15); 90 dies in CI |
| fs | tt, five points (3 supplies at 27 C, -40 C, 85 C) | 35 s for the five, run side by side (~32 s each) | 60 s a point | |
| settle | ss_cold | 48 s | 2 min | |
| droop | ff_hot | 53 s | 2 min | |
| whole | tt | 5 min 2 s | 5 min a corner | at its budget: the replay's 2.5 us of pad settling and 20 updates with the logic as transistors |
| trim | tt | 39 s | none set | 16 operating points |
| ctrl_smoke | tt | ~40 s | none set | timed by the logic's first cut |
| sh_ron, sh_leak, sh_pedestal, mux_ron | their corners | a few seconds each | none set | |

CI's total: runs/ci.md.
