# CI's total

| Date | Commit | Where | Wall time | Verdict |
|---|---|---|---|---|
| 2026-12-21 | 69c922b | a fresh clone, empty HOME, `CI=true bash .ci/run`, 8 cores | 3067 s (51 min) | SIGNOFF OPEN: 20 of 27 spec items met; open: model, logic_*, flow_* (signoff/pending); fault dead_pmos_half caught |

Over the 30-minute aim. The sweep takes most of it: 90 dies (30 at each corner), ~2.7 min a
die on one thread, eight at a time, ~40 min of the 51 (runs/benches.md). The spec step as a whole
took 3020 s.
| 2026-12-22 | ebe4cd9 | a fresh clone, empty HOME, `CI=true bash .ci/run`, 8 cores | stopped by hand after 20 min | not finished: 24 of 91 sweep dies done (~6.7 min a die through tdac_drv, eight side by side), on pace for ~110 min; the sweep's method was changed for that (commit 040c039) |

Not run to the end on the last commit (040c039) before this session's time ran out. Estimate for
it, from the runs above and runs/benches.md: the 91 sweep dies with the gate-table method (~3 to
4 min a die side by side, schematic array) ~300 core-minutes, the other benches of tdac.toml on
the extracted array ~150, tdac_array.toml's array_sweep 3 x ~11.5 min and its checks ~40: ~490
core-minutes, ~65-75 min on 8 cores. Over the 30-minute and 150-core-minute budget (signoff/pending:
ci-time); inside CI's 120-minute limit on 8 cores, not on 2.
