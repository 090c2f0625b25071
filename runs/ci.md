# CI's total

| Date | Commit | Where | Wall time | Verdict |
|---|---|---|---|---|
| 2026-12-21 | 69c922b | a fresh clone, empty HOME, `CI=true bash .ci/run`, 8 cores | 3067 s (51 min) | SIGNOFF OPEN: 20 of 27 spec items met; open: model, logic_*, flow_* (signoff/pending); fault dead_pmos_half caught |

Over the 30-minute aim. The sweep takes most of it: 90 dies (30 at each corner), ~2.7 min a
die on one thread, eight at a time, ~40 min of the 51 (runs/benches.md). The spec step as a whole
took 3020 s.
