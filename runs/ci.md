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
| 2026-12-22 | 142d1dc | a fresh clone, empty HOME, `CI=true bash .ci/run`, 8 cores (a helper's two ngspice runs beside it for the first ~20 min) | 3473 s (57.9 min); 25,465 s of CPU (user + system, GNU time over the whole run): 424 core-minutes | exit 0. tdac.toml SIGNOFF OPEN: spec 28 of 32 met, open trim_span_low, trim_span_high, trim_step, settle_hot_lowv (signoff/pending); faults 3 of 3 caught (dead_pmos_half, short_count, bits_crossed). tdac_array.toml SIGNOFF PASS (DRC, LVS, pex, array_dnl, drain_to_dump) |

The run of 142d1dc: the two configurations ran side by side (Makefile); tdac_array.toml ended
after ~7 min, tdac.toml's spec step took 3157 s and its faults 270 s. The 91 sweep dies, now on the
extracted array, took ~47 of the 58 minutes (~4.4 min a die, eight side by side); CPU 424
core-minutes. Against the budget of 30 minutes on 8 cores and 150 core-minutes this is ~2 and
~2.8 times over (signoff/pending: ci-time); on a 2-core machine it would take ~3.5 hours, past
CI's 120-minute limit. The commits after it change comments, documents and the CI script's
printing of signoff/pending only.

| 2026-12-22 | 910f88a | a fresh clone, empty HOME, `CI=true bash .ci/run`, 8 cores, nothing else running | 3726 s (62.1 min); 27,341 s of CPU: 456 core-minutes | exit 0; the same verdicts and the same table (signoff's spec/table.md, compared row by row) as 142d1dc; faults 3 of 3 and 1 of 1 caught; signoff/pending printed at the end |

The run of 910f88a is the last commit's but for this record and the pending row's figures
(documents only): 62 minutes and 456 core-minutes, over the budget as above (signoff/pending:
ci-time).
| 2026-12-22 | 91592ae | a fresh clone, empty HOME, `CI=true bash .ci/run`, 8 cores, nothing else running | 1443 s (24.0 min); 9,818 s of CPU (user 9,664 + system 154): 164 core-minutes | exit 0. tdac.toml SIGNOFF OPEN: spec 28 of 32 met, the same four open rows; faults 3 of 3 caught. tdac_array.toml SIGNOFF PASS (array_dnl 0.0011 LSB through the drivers) |

The run of 91592ae is the first with the sweep as a pseudo-transient continuation (doc/failures.md,
item 41): the spec step took 1176 s and the faults 224 s; the 91 sweep dies summed ~93 minutes of
run time (from the run folders' file times: ~61 s a die, eight side by side), whole 13, fs_scan 11.6, trim 8.7 and model ~6 of wall
time (8 processes: ~20 core-minutes, and as much again for the fault bits_crossed). The table is
142d1dc's but for DNL's worst die (0.3728 LSB, ss_cold sample 19, as before), INL 0.2268 LSB (was
0.2330), sweep_static 0.77 uV (was 52 uV) and array_dnl 0.0011 LSB (was 0.0044). Within 30 minutes
on 8 cores; 164 core-minutes is over 150 (on 2 cores ~82 minutes, inside CI's 120). The next commit
solves every session's operating points with KLU (benches/session.py): the sweep at tt took 36.5 s
in place of ~60 s.
| 2026-12-22 | 1d75cce | a fresh clone, empty HOME, `CI=true bash .ci/run`, 8 cores, nothing else running | 1267 s (21.1 min); 8,672 s of CPU (user 8,524 + system 148): 145 core-minutes | exit 0. tdac.toml SIGNOFF OPEN: spec 28 of 32 met (open: trim_span_low, trim_span_high, trim_step, settle_hot_lowv: signoff/pending); faults 3 of 3 caught. tdac_array.toml SIGNOFF PASS |

The run of 1d75cce (KLU in every session) is inside the budget: 21 minutes on 8 cores and 145
core-minutes against 30 and 150 (on a 2-core machine ~73 minutes of CPU-bound work, inside CI's
120-minute limit). Its table is 91592ae's row by row but for sweep_static (0.77376 against 0.77336
uV); the spec step took 1020 s, the faults 205 s, tdac_array.toml's spec step 175 s. The commit
after it changes documents and records only (the datasheet's and README's figures from this run,
doc/img/dnl_inl.png from its sweep folders, the review table, signoff/pending without ci-time).
| 2026-12-22 | f74718d | a fresh clone, empty HOME, `CI=true bash .ci/run`, 8 cores, nothing else of this project running | 1391 s (23.2 min); 9,263 s of CPU (user 9,117 + system 147): 154 core-minutes | exit 0; the same verdicts and the same tables as 1d75cce, row by row; faults 3 of 3 and 1 of 1 caught |

f74718d changes documents and signoff/pending only against 1d75cce, so the two runs measure the
same code: 21.1 and 23.2 minutes, 145 and 154 core-minutes. The wall time is inside 30 minutes;
the core-minutes sit at the limit of 150 and passed it on the second run (signoff/pending:
ci-time). Tried after it, at tt on the extracted array (runs/sweep.md, last section), and not
taken: longer timesteps in the model bench's transistor segments (5 ns in place of 2 ns: 14
core-minutes for the bench, but held levels up to 220 uV off), device bypass in the sweep (-18% of
its time, readings 15.6 uV off operating points), and 3-3.5 us holds in the sweep (-9% where no
step was rejected, but 2-3 times the iterations where one was).
| 2026-12-22 | b346b9e | a fresh clone, empty HOME, `CI=true bash .ci/run`, 8 cores, nothing else of this project running | 1353 s (22.5 min); 8,947 s of CPU (user 8,790 + system 157): 149 core-minutes | exit 0; the same verdicts and tables as f74718d, row by row; faults 3 of 3 and 1 of 1 caught |

b346b9e changes how benches/sweep.py builds its drivers circuit (through tdac_bench.circuit's
drives; the netlists are byte-identical) and documents. Three runs of the same circuits and
methods: 145, 154 and 149 core-minutes, 21-23 minutes (signoff/pending: ci-time).
| 2026-12-23 | 78ba96c | a fresh clone, shared/ beside it, empty HOME, `CI=true bash .ci/run` under GNU time, 8 cores, nothing else running | 1876 s (31.3 min); 12,168 s of CPU (user 12,019 + system 149): 203 core-minutes; peak memory 11.0 GB in use on the machine (`free` every 5 s; 0.44 GB before), 0.93 GB the largest single process | exit 0. tdac.toml SIGNOFF OPEN: spec 29 of 33 met (open: trim_span_low, trim_span_high, trim_step, kick: signoff/pending); faults 3 of 3 caught. tdac_array.toml SIGNOFF PASS (DRC, LVS, pex, array_dnl 0.0018 LSB, drain_to_dump caught) |

The run of 78ba96c is the first on the per-bit array (drawn anew), the S/H with its feed MiM and
the kick and pedestal benches (this session's commits 29c64c5..78ba96c). The commits after it
change documents and records only. Every run of it, from the run folders' file times (minutes of
one run; the runs overlap, eight at a time; the model bench runs 8 processes of its own):

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| sweep | 91 (30 dies at each corner and the nominal one) | 0.82-1.56 | 95.3 |
| fs_scan | 3 | 5.3-5.5 | 16.1 |
| kick | 3 | 4.2-5.4 | 14.8 |
| whole | 3 | 4.5-5.0 | 14.3 |
| trim | 10 | 0.65-1.10 | 8.2 |
| model (8 segments and the parameters, side by side) | 1 | 6.9 wall | 6.9 wall, ~30 of CPU |
| sh_pedestal | 3 | 1.7-2.0 | 5.4 |
| fs | 15 | 0.26-0.50 | 4.7 |
| flow | 1 | 3.5 | 3.5 |
| ctrl_smoke | 3 | 0.9-1.0 | 2.9 |
| logic | 1 | 2.5 | 2.5 |
| settle | 2 | 0.85-1.26 | 2.1 |
| droop | 1 | 1.3 | 1.3 |
| atest_offset, headroom, sh_ron, sh_leak, mux_ron | 7 | 0.01-0.40 | 0.6 |
| tdac.toml's faults (droop at three corners, the logic bench, the model bench) | 3 | | 4.6 wall |
| tdac_array.toml (DRC, LVS, pex, array_sweep at three corners, drain_to_dump) | 1 | | ~4 wall |

Against the budget: the wall time is 1.3 minutes over 30 on 8 cores, and 203 core-minutes is over
the 120 that the architecture now gives where the sweep at tt alone takes ~36 s (on this machine
the same day it took 38 s: 203 x 36 / 38 = 192 core-minutes); on 2 cores of this speed CI would
need ~100 minutes, inside CI's 120. The runs this session added: kick 14.8 and sh_pedestal 5.4
minutes (the core in place of a 2-second deck). signoff/pending: ci-time.

After the run of 78ba96c: `make` in a fresh clone of 78ba96c with an empty HOME, exit 0 in
2 min 15 s (main_typ 0.071 LSB). The last code commit (the tap strips drawn by one helper in
layout/tdac_array.py, the same shapes layer by layer, and the fault's hunk header) was checked by
`signoff run signoff/tdac_array.toml` alone (SIGNOFF PASS: DRC, LVS, pex, array_dnl,
drain_to_dump caught) and pytest (167 passed); the whole of CI was not run again on it.

## 2026-12-23: the model on steps and CI costed (design-review finding P3)

| Date | Commit | Where | Wall time | CPU | Verdict |
|---|---|---|---|---|---|
| 2026-12-23 | 79fae62 | a fresh clone, shared/ beside it, empty HOME, `CI=true bash .ci/run`, 8 cores, nothing else running | 572 s (9.5 min) | not measured (the first `.ci/run` that printed it read bash's `times` inside a subshell: 0 s) | exit 0; tdac.toml SIGNOFF OPEN (30 of 34: trim_span_low, trim_span_high, trim_step, kick listed), faults 3 of 3; tdac_array.toml SIGNOFF PASS |
| 2026-12-23 | 2b79715 | the same | 722 s (12.0 min) | 4,192 s: 69.9 core-minutes (bash's `times` over every process CI waited for, yardstick runs included); peak memory 10.7 GB in use (`free` every 5 s) | exit 0; the same verdicts; every figure of both tables as 78ba96c's but model 0.0215 LSB (was 0.021) and the new rows model_steps 0.0699 (tt) and model_steps_cold 0.0806 LSB (ss_cold, stretch) |

**The yardstick.** The budget is <= 120 core-minutes where "the sweep at tt alone" takes ~36 s.
A machine's speed drifts: on this one the same sweep took 38.4 s at 07:01, 16.8 s at 07:34,
29.5 s and then 21.9 s a minute apart at 10:14. From 2b79715 `.ci/run` times a fixed workload
before and after the run: the sweep bench of commit acf6348 (the tree as the budget was set,
archived outside the project), `signoff sim signoff/tdac.toml sweep --corner tt --samples 0 -j 1`,
and scales CI's CPU by the mean of the two. Timing today's sweep instead would let every saving
in the sweep shrink the yardstick with it. For the run of 2b79715: 21.8 s before and 20.0 s
after, so 69.9 x 72 / 41.8 = **120.3 core-minutes where the yardstick takes 36 s** (115.4 by the
reading before, 125.8 by the one after): at the budget's limit, not under it with any margin
(signoff/pending: ci-time). 78ba96c's CI, on the same scale: 203 x 36 / 38.4 = ~190.
The wall time, 12.0 minutes on 8 cores, is inside 30.

Every run of 2b79715's CI (from the run folders' file times: minutes of one run, each one
ngspice thread; the runs overlap, eight side by side, and the model bench runs 8 processes of its
own and model_steps 2). CPU is the last column where a run was also timed alone on a quiet
machine (`/usr/bin/time`, runs/benches.md, runs/sweep.md, runs/model_steps.md):

| Bench (configuration) | Runs | Minutes a run (in CI) | Minutes in all (in CI) | Peak memory of a run | CPU a run, alone |
|---|---|---|---|---|---|
| sweep | 91 (30 dies a corner and the nominal die) | 0.26-0.62 | 32.4 | 673 MB (runs/benches.md) | 12-14 s |
| kick | 3 | 2.0-2.5 | 6.4 | not measured | 92-110 s |
| fs_scan | 3 (parts of 21 points) | 2.1 | 6.3 | not measured | 89 s |
| whole | 3 | 1.9 | 5.7 | 911 MB | 42-45 s |
| model (8 segments and the parameter session side by side) | 1 | 2.7 wall | 2.7 wall | 664 MB | 385 s of CPU (runs/model_steps.md) |
| model_steps (parameters and transistors side by side) | 2 (tt, ss_cold) | 1.1 wall | 2.1 | 664 MB | 108-116 s of CPU |
| trim | 10 | 0.22-0.34 | 2.8 | 644 MB | 5.9 s |
| flow | 1 | 1.8 | 1.8 | | 56 s (2 threads) |
| fs | 15 | 0.1-0.16 | 1.8 | 673 MB | 5.5 s |
| sh_pedestal | 3 | 0.55 | 1.7 | | 26-27 s |
| ctrl_smoke | 3 | 0.22 | 0.6 | 285 MB | 11.7 s |
| settle | 2 | 0.3-0.4 | 0.6 | 674 MB | 11.5 s |
| droop | 1 | 0.5 | 0.5 | 642 MB | 11.8 s |
| logic | 1 | 0.1 | 0.1 | | 3.5 s |
| atest_offset, headroom, mux_ron (3), sh_ron, sh_leak | 7 | 0.01-0.12 | 0.2 | | |
| tdac.toml's faults (droop at ff_hot, the logic bench, model_steps at tt) | 3 | | 0.85 wall | | |
| tdac_array.toml: array_sweep at three corners | 3 | 0.9-1.1 | 2.9 | ~1.07 GB (runs/benches.md, earlier drawing) | 27-31 s |
| tdac_array.toml: DRC, LVS, extraction, drain_to_dump | 1 | | 0.25 wall | | |
| pytest | 1 | 1.1 | 1.1 | | 60-70 s (test_model_sv's 256-code model runs: 60 s) |
| the yardstick's sweep, before and after | 2 | 0.35 | 0.7 | | |

What changed the cost since 78ba96c (each measured; the records named):
- The fault bits_crossed reruns the step bench model_steps at tt (~110 s of CPU) in place of the
  256-code model bench (~385 s), and the two step rows add ~230 s (runs/model_steps.md).
- The sweep: operating points straight to gmin stepping at a factor of 3 and the transient to
  100 pA: 8-18% less a die, levels within 0.08 uV (runs/sweep.md, doc/failures.md item 55).
- whole reads the tester's ATEST at the test mode's operating point (11-18%), trim's and the
  model parameter session's operating points go straight to gmin stepping (21%; the parameters
  within 1e-6 relative, leak_b 0.9%), ctrl_smoke saves only its vectors, droop stops after its
  window (runs/benches.md, doc/failures.md item 56).
- The logic bench steps the model every 1 ns in place of 50 ps: 63.7 s -> 3.5 s, the same 1,213
  checks, short_count still caught (42 failures).

Tried and not taken after the run of 79fae62 (one corner at a time, this machine): holds of
2.5 us where only bits 0-3 flip in the sweep (runs/sweep.md measured it at -17% of the transient
at tt): the levels stayed within 0.5 / 0.26 / 1.3 uV of CI's at tt / ss_cold / ff_hot (three dies
each), but at ss_cold the die took 28.7 s against 15.4 s alone (41 timesteps under 10 ns where
the old one has 8: steps cut for want of Newton convergence), so it was reverted. The helpers'
other attempts, with their figures, are in runs/sweep.md and runs/benches.md (last sections):
none of the cheaper step controls kept the figures within a few uV.

After the run of 2b79715 (documents and records only since): `make` in a fresh clone of it, shared/
beside it, empty HOME: exit 0 in 48 s (main_typ 0.0709 LSB at tt).

## 2026-12-23: documents of the datasheet's trim screen, delays, power and power-up

| Date | Commit | Where | Wall time | CPU | Verdict |
|---|---|---|---|---|---|
| 2026-12-23 | 095538b | a fresh clone, shared/ beside it, empty HOME, `CI=true bash .ci/run`, 8 cores, nothing else running | 915 s (15.3 min) | 5,439 s: 90.6 core-minutes (bash's `times`, yardstick runs included); the yardstick 29.6 s before and 29.2 s after: 111 core-minutes where it takes 36 s (110.3 by the reading before, 111.8 by the one after); memory not measured | exit 0; pytest 204 passed; tdac.toml SIGNOFF OPEN (spec 30 of 34: trim_span_low, trim_span_high, trim_step, kick listed), faults 3 of 3; tdac_array.toml SIGNOFF PASS; every figure of signoff's two tables (spec/table.md) equal, at the precision printed there, to the README's and the datasheet's, which are 2b79715's (read row by row) |

The commit changed documents, records and one bench's docstring (benches/whole.py), no circuit.
This run reads 111 on the yardstick's scale, 2b79715's 120.3 (115-126): two readings of nearly
the same work 8% apart, so the budget's margin is not shown (signoff/pending: ci-time). `make` in
a fresh clone of 095538b, shared/ beside it, empty HOME: exit 0 in 71 s (main_typ 0.0709 LSB,
power 276.9 uW at tt).

## 2026-12-24: the drawn array's nsdm at its ends (nsd.5a)

| Date | Commit | Where | Wall time | CPU | Verdict |
|---|---|---|---|---|---|
| 2026-12-24 | 2be0e40 | a fresh clone, shared/ beside it, empty HOME, `CI=true bash .ci/run`, 8 cores, nothing else running | 770 s (12.8 min) by `.ci/run`, 791 s around it | 4,619 s: 77.0 core-minutes (bash's `times`, yardstick runs included); the yardstick 27.4 s before and 20.7 s after: 115 core-minutes where it takes 36 s (101 by the reading before, 134 by the one after); memory not measured | exit 0; pytest 204 passed; tdac.toml SIGNOFF OPEN (spec 30 of 34: trim_span_low, trim_span_high, trim_step, kick listed), faults 3 of 3; tdac_array.toml SIGNOFF PASS (array_dnl 0.0018 LSB at ff_hot, as the README's) |

The commit adds nsdm past the ends of the array's tap strips; the extracted netlist is
byte-identical to the parent's (runs/layout.md, last section). The yardstick's two readings lie
32% apart in this run. `make` in a fresh clone of 2be0e40, shared/ beside it, empty HOME: exit 0
in 59 s (main_typ 0.0709 LSB, power 276.9 uW at tt).

| Date | Commit | Where | Wall time | CPU | Verdict |
|---|---|---|---|---|---|
| 2026-12-24 | e49c841 | a fresh clone, shared/ copied beside it, empty HOME, `CI=true bash .ci/run`, 8 cores, nothing else running | 951 s (15.9 min) by `.ci/run`, 983 s around it | 5,740 s: 95.7 core-minutes (bash's `times`, yardstick runs included); the yardstick 27.3 s before and 32.0 s after: 116 core-minutes where it takes 36 s (126 by the reading before, 108 by the one after); memory not measured | exit 0; pytest 204 passed; tdac.toml SIGNOFF OPEN (spec 30 of 34: trim_span_low, trim_span_high, trim_step, kick listed; figures as 2be0e40's), faults 3 of 3; tdac_array.toml SIGNOFF PASS (array_dnl 0.0018 LSB at ff_hot) |

e49c841 moves the nsdm extension into the unit (merged geometry and extracted netlist unchanged)
and brings the pending trim rows' figures to 2be0e40's CI. `make` in a fresh clone of e49c841,
shared/ beside it, empty HOME: exit 0 in 74 s (main_typ 0.0709 LSB at tt).
