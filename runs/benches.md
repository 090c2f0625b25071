# Bench times, memory and CI's core-minutes

**Later the same day: the sweep as a pseudo-transient continuation** (doc/failures.md, item 41;
runs/sweep.md) and KLU in every session. The sweep at tt alone: 58 s and 856 MB peak before KLU,
36.5 s with it (was 4 min 25 s with other runs beside it); array_sweep through tdac_drv at tt,
before KLU: 124 s, 916 MB (was ~11.5 min).
CI's measured total is in runs/ci.md; the tables below are the earlier records and estimates,
kept as they were made.

## How measured

Each bench once, `/usr/bin/time -v signoff sim signoff/tdac.toml BENCH --corner C --samples 0`
(`-j 1`, and for fs `--at vdd=1.8 --at temp=27`: one run), schematic netlists, 2026-12-22, with
the sweep through tdac_drv and the saves of benches/session.py.
- Wall time and CPU time (GNU time's "User time"; one ngspice thread a run, so CPU is about wall).
- Peak memory: GNU time's "Maximum resident set size", the largest single process of the run,
  which is the ngspice run (signoff's own Python is a few tens of MB).
- The machine was shared with three other workers (load average 2.5-6.3 on 8 cores): times are
  1.5-3 times those recorded on the quieter machine of 2026-12-21 (last table), so the CI figures
  below are upper estimates.

Memory floor: any run with the whole core holds ~670 MB whatever it saves: a batch `op` of the
same circuit peaks at 670 MB (ngspice's copy of the kit's model subcircuits for ~1,300 devices).
Saving only the figures' vectors took the sweep from 798 MB to 673 MB.

## Each bench

| Bench | Corner | Wall | CPU | Peak memory | Saved in transients | Note |
|---|---|---|---|---|---|---|
| sweep | tt | 5 min 38 s, 5 min 48 s | 338 s, 348 s | 673 MB | v(xcore.iout), v(xcore.vbp), v(xcore.vbc), v(iref) | 256 codes at 100 ns, KLU, 4 check operating points; 4 min 57 s / 798 MB for the previous bench beside it |
| sweep | ss_cold, ff_hot, 2 mismatch dies each | 4 min 36 s - 5 min 26 s a die (deck written to last reading) | | | as at tt | DNL 0.115, 0.177 LSB and INL 0.098, 0.183 LSB (ss_cold); DNL 0.083, 0.128 and INL 0.075, 0.128 (ff_hot) |
| fs | tt, 27 C, 1.80 V | 43 s | 42 s | 673 MB | v(vhold), v(iref) | KLU; 56 s with the default solver, same figures |
| settle | ss_cold | 1 min 15 s | 71 s | 674 MB | v(vhold), v(iref) | KLU; 87 s with the default solver, same figures |
| droop | ff_hot | 53 s | 52 s | 672 MB | v(vhold), v(iref) | KLU; 79 s with the default solver, same figures |
| whole | tt | 3 min 54 s | 233 s | 948 MB | v(vhold), i(vsup), v(xcore.iout), MSB unit x and c, v(iref); tester read: v(atest) | KLU; 514 s with the default solver under heavier load, same figures; logic as kit-cell transistors |
| trim | tt | 1 min 56 s | 115 s | 688 MB | (operating points only) | 16 operating points |
| bias | tt | 13 s | 12 s | 595 MB | (one operating point) | no row |
| ctrl_smoke | tt | 1 min 33 s | 90 s | 343 MB | deck: all (no .save yet) | |
| sh_pedestal | tt | 26 s | 26 s | 110 MB | deck: all (no .save yet) | |
| sh_ron, sh_leak, mux_ron | ss_cold, ff_hot, ss_cold | 2-3 s | 2.5 s | 104 MB | AC and operating points | |

The decks ctrl_smoke and sh_pedestal are transients that keep every vector; their memory is small
(343 and 110 MB), and a `.save` line in each would finish finding H for them.

## On the drawn array (extracted), 2026-12-22, same shared machine

| Bench | Config, corner | Wall | Peak memory | Note |
|---|---|---|---|---|
| array_sweep | tdac_array.toml, each corner | ~11.5 min | ~1.07 GB | the sweep of this page on the extracted array, drivers through tdac_drv |
| sweep | tdac.toml, tt, no mismatch (switch gates from the bench's tables) | 4 min 25 s | 856 MB | 2026-12-22, load average 3-4.8 on 8 cores; DNL 0.0019, INL 0.030 LSB, static_check 52 uV |
| settle | tdac.toml, ss_cold and ss_cold at 85 C side by side | 2 min 48 s | not measured | 2.3x the schematic's CPU time |
| drc, lvs, pex, the fault | tdac_array.toml | 9-14 s, 5-7 s, 5-7 s, 6-11 s | not measured | |

An extracted array carries ~4,000 capacitors: the transient's iterations cost ~14 ms against
~7-10 ms on the schematic array (32-code test decks, ss_cold). Three ways to a faster sweep were
measured and dropped (test decks, 32 codes): codes held 5 us with 0.5 ns edges (timesteps restart
at every edge: 5x slower), 10 us ramps with truncation-error control relaxed (~110 Newton
iterations a code, as now), and edges from B-sources with steps of 20 ns (readings up to 2 mV off:
big steps across the drivers' flips change the charge that the bias lines take). A DC sweep from
nodesets written by a first process (the same die on reload) took ~24 iterations a point at ~60-90
ms each (a DC point re-orders the matrix): no faster.

## The model bench (benches/model.py), 2026-12-22, same shared machine

`TDAC_MODEL_JOBS=3 /usr/bin/time -v signoff sim signoff/tdac.toml model --corner tt --samples 0
--out build/m1` (and build/m2), the extracted array (`make layout` first), three processes side by side (load
average 4-7 on 8 cores from other workers).

| Run | Wall | CPU (user) | Peak memory | Figure |
|---|---|---|---|---|
| model, tt (build/m1, pedestal fitted over 4 levels) | 7 min 24 s | 1,253 s (~21 core-minutes) | 940 MB (one ngspice run) | max_err_lsb 0.0909 at code 122 |
| model, tt (build/m2, the committed bench: pedestal over 8 levels) | 6 min 43 s | 1,126 s (~19 core-minutes) | 940 MB | max_err_lsb 0.1032 at code 35; mean abs error 0.042 LSB |
| model, tt, fault bits_crossed applied to a copy in /tmp, 2 processes (bench of build/m1) | 13 min 16 s | | 937 MB | max_err_lsb 63.88 at code 78 (row missed, exit status 1) |
| the same with the committed bench (copy of commit e29eaef in /tmp), 3 processes | 7 min 14 s | | 940 MB | max_err_lsb 63.85 at code 135 (row missed, exit status 1) |

Where the error comes from (build/m1 and m2): the settled DAC node agrees with the model's static
level to 47 uV (0.012 LSB) at every code; what is left is the held level's step at PHI's fall. On the
transistors it moves between -0.68 and +0.12 mV from code to code, and the model's law,
ped_a + ped_b VHOLD fitted on the block fixture, follows only its trend. The fixture, where the
code stays put across the fall, reads a different step at some levels (-0.10 mV at 0.31 V against
-0.42 mV at code 80 in the core's run), so part of it may come with the code change 5 ns after the
switch opens; that was not tested.

Parts: the parameter session (replay, 9 DC sweeps, 16 trim operating points, 9 AC points, 2 DC
sweeps of the leakage, one 1.2 us transient; every operating point goes through dynamic gmin
stepping, as finding E describes) 2 min 30 s;
each segment (replay, 34 updates = 6.8 us of transient, KLU) 2 min 5 s - 2 min 30 s; the Icarus
model ~11 s. With the bench's default of 8 processes (CI's 8 cores) the parameter session and 7
segments start together and the eighth follows: ~5 min wall, the same ~21 core-minutes. The
planted fault reruns the row: another ~21 core-minutes in CI.

`make model-mc` (12 fixed-seed dies of bench model_bits at each of tt, ss_cold and ff_hot, 3 side
by side, then tools/model_mc.py): 13 min 31 s wall, 2,365 s CPU, 917 MB peak (one ngspice run);
~66 s a die. Outside CI; its result is runs/model_mc.md.

## CI's core-minutes (estimate)

Runs of a bench = corners x `at` points x samples of the rows that use it (signoff/tdac.toml and the
locked tdac.limits.toml); a fault reruns its row. CPU times from the table above (upper estimates).

| Bench | Runs | Why | Core-min |
|---|---|---|---|
| sweep | 91 | dnl, dnl_stretch, inl: 3 corners x 30 samples; sweep_static: tt | 520 |
| fs | 15 | fs_err: 3 corners x 3 supplies; fs_drift: 3 corners x 2 temperatures | 11 |
| whole | 3 | power, main_typ (tt); main_corners (3 corners) | 12 |
| settle | 1 | ss_cold | 1.2 |
| droop | 2 | ff_hot, and the fault dead_pmos_half reruns it | 1.7 |
| trim | 1 | four project rows at tt | 1.9 |
| ctrl_smoke | 3 | no corners named | 4.5 |
| mux_ron | 3 | mux_cin has no corners named | 0.1 |
| sh_ron, sh_leak, sh_pedestal | 1 each | | 0.5 |
| **this configuration** | | | **~550** |
| IREF scan row (another branch) | ~60 | fs-like points at tt | ~42 |
| trim rows with samples (another branch) | ~10 | mismatch samples at tt | ~19 |
| array configuration (another branch) | 3 + checks | array_sweep on the extracted array at 3 corners (at least the schematic sweep's 5.6 min each), DRC, LVS, extraction | ~20-30 |
| **all** | | | **~630-640** |

Against CI's limits (<= 150 core-minutes; <= 30 min on 8 cores) this fails by a factor of four,
and the sweep is 80% of it: 91 runs of ~5.6 min are ~64 min of wall time on 8 cores by
themselves. What it would take:
- The sweep: <= ~0.5 min a die (~45 core-minutes). A stepped transient cannot get there: 256 codes
  need ~130 Newton iterations a code (~35 timepoints; holds under 100 ns read wrong levels,
  doc/failures.md 21) at ~7 ms an iteration. A DC sweep would need ~9 iterations a code (~16 s
  for 256 codes), but ngspice falls into gmin stepping at its points (doc/failures.md 20): that
  is the open item that decides CI.
- After the sweep, the IREF scan (~42) and the trim samples (~19) lead, then whole (~12). The scan's
  points need only the tester's reading and the held level at code 255: operating points and one
  short transient each (fs takes 42 s for three updates) or half as many points would halve it. trim
  is 16 operating points, each ~7 s of gmin stepping (doc/failures.md 20), so the same open item
  decides it. whole already runs its transients with KLU (benches/tdac_bench.py); its replay's 2.5
  us of pad settling and 20 updates with the logic as transistors are its bulk.

## Earlier record (2026-12-21, quieter machine, previous benches)

| Bench | Corner | Wall time |
|---|---|---|
| sweep | tt | 2 min 42 s a die |
| fs | tt, five points side by side | 35 s for the five (~32 s each) |
| settle | ss_cold | 48 s |
| droop | ff_hot | 53 s |
| whole | tt | 5 min 2 s |
| trim | tt | 39 s |
| ctrl_smoke | tt | ~40 s |
| sh_ron, sh_leak, sh_pedestal, mux_ron | their corners | a few seconds each |

CI's total: runs/ci.md.

## Newton iterations on the drawn array (2026-12-23; doc/failures.md, item 50)

A scratch command bench (not committed) ran one model-bench segment of 8 codes at tt (replay, the
lead-in code's operating point with PHI high, 8 updates of 200 ns, `transient()`), printing its
transient's wall time and ngspice's `rusage all`; the machine was shared with two or three other
ngspice runs. "ext" is the drawn array's extraction (layout at 66d5d75, or with the n-tap shield
where said), "sch" the schematic.

| Array | Change | Codes | Transient | Newton iterations |
|---|---|---|---|---|
| sch, old S/H and new | | 31-38 | 14 s (old array's schematic: 30 s) | 3,679 |
| ext | | 31-38 | 99-120 s | 21,102 |
| ext | no capacitors | 31-38 | 23 s | 3,692 |
| ext | no capacitor from VBC to VDD | 31-38 | 25 s | |
| ext | the same capacitor to VSS | 31-38 | 28 s | |
| ext | no coupling from SWk, SWBk to VBC | 31-38 | 20 s | |
| ext | that coupling x 0.1 or x 10 | 31-38 | 128-130 s | |
| ext | gmin 1e-15, chgtol 1e-16, reltol 1e-4, maxord 1, trap, Sparse | 31-38 | 102-184 s | 21,984-37,886 |
| ext | VDD through 0.5 Ohm and 2 nF | 31-38 | 19 s | 3,719 |
| ext | the same | 0-7 | over 250 s | |
| ext, n-tap shield | the same | 0-7 | over 200 s | |
| ext, n-tap shield | the same, abstol 1e-11 | 0-7 | 48 s | 11,646 |
| ext, n-tap shield | the same, abstol 1e-10 | 0-7 | 26-44 s | 5,528 |
| ext, n-tap shield | the same, abstol 1e-12 / 1e-10 | 96-103 | 256 s / 43 s | 55,741 / 5,639 |

The two runs of codes 96-103 agree within 8.2 uV at the held readings (95 ns into each hold) and
30 uV anywhere in the transient. The model bench at tt with both fixes: 3 min 54 s wall, 1,046 s
CPU, 663 MB peak, max_err_lsb 0.0214 (build/m_model10).

## The other benches' cost, by method (2026-12-23; design-review finding P3)

Every bench of tdac.toml but the sweep and the model, timed with `/usr/bin/time -v signoff sim
signoff/tdac.toml BENCH --corner C -j 1` (trim `--samples 10`, the others `--samples 0`), the
drawn array. The machine was shared: two ngspice runs of this work at a time beside other
workers (load average 0.3-5.1 on 8 cores over the day), so times are rough; each change was timed
against the committed benches (a copy of acf6348) run side by side with it, under the same load.
CPU is user time; a run is one ngspice thread, so CPU is about wall. Figures were compared at full
precision from the run folders (data files and the sessions' 12-digit values), not only as
printed.

Where the time goes (profiled sessions, tt, the same day): a deck load 1.9-3.1 s; an operating
point 0.35-0.7 s (200-400 Newton iterations, dynamic gmin stepping at 3 of 4 at tt and ff_hot,
fewer at ss_cold); a quiet transient timestep ~2 iterations at ~2 ms, a timestep at an edge
(the array's code steps, PHI's edges, the latches' clock) ~8 iterations, and most of every
transient's iterations are at edges.

| Bench (runs in CI) | Before, CPU s a run (this machine) | Where | After | Change |
|---|---|---|---|---|
| fs_scan (3) | 89 a part | 21 points x (2 operating points 0.9 s + 320 ns transient 2.9-3.3 s), 78% transient | the same | none taken (below) |
| kick (3) | 92-110 | clock-on transient 91 s (8,357 timepoints, 1,960 rejected, 44,119 iterations), clock-off 6 s | the same | none taken (below) |
| whole (3) | 48.7-51.4 | tester's read: 2.5 us transient 6.6-9.0 s; 20 updates 39-58 s | 41.8-45.1 | read from the test-mode operating point; stop 5 ns after the last reading |
| trim (10 dies) | 7.4 a die | 16 operating points 5-6 s, load 2 s | 5.9 a die | operating points straight to gmin stepping |
| sh_pedestal (3) | 25.9-27.0 | one 2.1 us transient at tmax 1 ns, 28 s profiled | the same | none taken (below) |
| fs (15) | 5.4-5.7 | load 1.9 s, 2 operating points, 320 ns transient 4.1 s | the same | none |
| ctrl_smoke (3) | 14.3-14.7 | a plain deck's 390 ns transient, every vector kept (335 MB) | 11.6-11.9 (285 MB) | `.save` of the figures' vectors and KLU |
| settle (2) | 11.5 | 1 us transient 7.3 s, 8 operating points, 3 AC points | the same | none |
| droop (1 + the fault's 1) | 13.0 | 900 ns transient 10.4 s | 11.8 | stop 5 ns after the second window |

Side by side (committed benches / these), wall and CPU, peak memory, load average at the start:

| Bench, corner | Wall | CPU | Peak | Load |
|---|---|---|---|---|
| whole, tt | 51.3 / 45.7 s | 51.0 / 45.1 s | 911 / 911 MB | 1.4-2.2 |
| whole, ss_cold | 49.0 / 42.0 s | 48.7 / 41.8 s | 911 / 911 MB | 2.0-2.2 |
| whole, ff_hot | 51.6 / 42.3 s | 51.4 / 42.0 s | 911 / 911 MB | 2.0-2.6 |
| trim, tt, 10 dies | 80.2 / 64.0 s | 74.5 / 58.7 s | 644 / 644 MB | 2.6-3.1 |
| ctrl_smoke, tt / ss_cold / ff_hot | 14.3 / 11.4, 14.6 / 11.4, 14.1 / 11.7 s | 14.5 / 11.6, 14.7 / 11.6, 14.3 / 11.9 s | 335 / 285 MB | 3.0-3.3 |
| droop, ff_hot | 13.4 / 12.4 s | 13.0 / 11.8 s | 642 / 642 MB | 3.3-3.4 |

The figures, before / after, and the tolerance held:
- whole (tt, ss_cold, ff_hot): every held level at the 20 readings, track_err_lsb (0.0708715,
  0.0701930, 0.1615526), power_uw (276.89374, 227.04730, 342.00625), v_iout_255 and msb_cas_vsd
  are bit-identical: the transient of the 20 updates is the same one, cut 5 ns after its last
  reading. trim_code 8 / 3 / 14 at both. v_atest_trim8 moved +1.76 / +6.39 / +2.52 uV
  (0.992274075 -> 0.992275837, 1.119920304 -> 1.119926698, 0.853657015 -> 0.853659531 V): the old
  reading had not settled (doc/failures.md, item 56); the new one is ATEST's DC level, equal to
  the replay through the core's pins in bench fs (0.992275839, 1.119926699, 0.853659532 V) within
  2 nV, and it is a check, not a number that any row holds: the tolerance held is the pick
  (trim_code the same) and <= 2 nV against the other benches' reading.
- trim (tt, 10 dies): every one of the 16 levels (and V(IREF)) within 0.34 nV of the committed
  bench's; the figures (spans, steps, prediction error, in %) move by under 1e-7 %: the
  operating points converge to the same solution from gmin stepping instead of Newton's first
  try, the last to ~0.1 uV either way. The rows' verdicts are the same (4, 4, 9 of 10 dies
  outside trim_span_low, trim_span_high, trim_step; trim_prediction 0.0311-0.0891 %, met).
- ctrl_smoke (three corners): ctrl_errors 0, ctrl_checks 220, ctrl_count_last 11, and every delay
  to all of ngspice's 12 digits, the same; ctrl_iddq_na within 1.2e-5 nA (a 0.47-4.6 nA average,
  the solvers' rounding).
- droop (ff_hot): droop_up_lsb 0.011173365, droop_down_lsb 0.025990860 and every timepoint to
  855 ns bit-identical.

Tried and not taken (each against the committed bench, one corner, figures at full precision):

| Bench | Change | Time | Figure moved |
|---|---|---|---|
| fs (tt) | tmax 1 / 5 / 10 / 20 ns / none (2 ns now) | about +29% / +7% / +6% / -7% / +245% | held level -12.4 / +51.6 / +84.9 / -152 / +14.8 uV |
| fs (tt) | step limits 2, 1, 0.5 ns against 0.25 ns | | held -6.0, -18.4, -15.8 uV: the sample phase converges (8.2, 1.7, 0.2 uV at its end), the PHI fall adds ~15 uV that follows the first step after its breakpoint |
| fs (tt) | abstol 1e-9 / 1e-11; chgtol 1e-15; reltol 2e-3 | -8% / +68% / +20% / -14% | held -6.3 / -0.2 / -22.8 / +25.4 uV |
| fs (tt, ss_cold, ff_hot) | operating points straight to gmin stepping (noopiter); with gminfactor 3 | -10 / +11 / 0 %; -12 / +11 / +5 % | held 0 / 0 / +1.9 uV; -0.7 / -0.5 / -4.1 uV |
| fs_scan (tt, part 0) | noopiter | +0.5% (32 of 42 operating points fall back; the rest converge directly and now step) | held levels within 1 uV as printed |
| kick (tt) | trtol 10 / 15 (7 now) | -26% / -40% of the clock-on run | kick_err_lsb -0.020 / -0.030, kick_err_0b_lsb -0.066 / -0.051 LSB; the worst instant moves |
| kick (ss_cold, ff_hot) | trtol 10 | -44% / -30% of the clock-on run | kick_err_lsb +0.010 / -0.126 LSB (1.3329 -> 1.3429, 2.8651 -> 2.7393); every decision still right. At ff_hot the figure is not settled in trtol to better than ~0.1 LSB (runs/kick.md had 0.03 LSB between trtol 7 and 2 at tt, on the earlier array) |
| kick (tt) | the latches' clock as a behavioural source of time (no breakpoints) | +5% | the NMOS latch decided 7 the wrong way (5 high, 14 low right): the bench fails its own check |
| kick (tt) | itl4 20, 40 | the same timepoints and iterations | none (no step is cut for want of Newton convergence: the 1,960 rejections are truncation error) |
| sh_pedestal (tt) | tmax 2 / 0.5 ns (1 ns now) | -34% / +48% | a level's pedestal up to -10.1 / -5.4 uV (ped_max_mv -0.06 / -5.4 uV) |
| ctrl_smoke (tt) | tmax 0.25-2 ns (0.1 ns now, the default from TSTEP) | -47% to -71% | delays by 7-55 ps, ctrl_iddq_na by up to 9.4 nA |
| trim (tt) | a pseudo-transient continuation of the 16 codes (backward Euler, steps of 1-10 us), as the sweep does | -16% at 4 us a code (1 us steps); +1,430% at 40 us (10 us steps) | levels 27 uV to 0.80 mV off the operating points at 4 us a code, up to 3.7 mV at 40 us. A trim step moves VBP, which recovers in ~5 us in a gear transient (-486 uV at 1 us, +115 uV at 2 us, within 1 uV at 5 us); 1 us steps do not damp that, and 10 us steps took 15 times the iterations and read worse (not traced) |
| trim (tt) | nodesets on VBP, VBC, or tdac_ref's 72 nodes, from a solved point | -9% to +280% | gmin stepping at 10-16 of 16 codes still; KLU refuses a nodeset on some nodes |
| any | `option itl1`; `set ngbehavior` after loading (for a warm-started .dc) | none | none: ngspice keeps both as loaded |
| whole (tt) | only the 15 kit cells that tdac_ctrl uses, in place of the kit's library | -3% load | none (the extra memory is the logic's device instances) |

What is left: the benches above cost ~1,008 CPU-seconds here against ~1,057 (-4.6%), or about
-4.7 of their ~71 CI-minutes weighted as CI measured them (whole -2.1, trim -1.7, ctrl_smoke
-0.6, droop and its fault -0.3), far from the third that the brief asked for. The rest is the
transients' own work at the step control their figures need: a held level carries 6-18 uV of
its step control (above), the pedestal ~5-10 uV, kick ~0.02-0.07 LSB, and no cheaper setting
that was tried stays within a few uV of today's figures. A third from these benches would need a
change to what they simulate (fewer or shorter runs, other step limits with their figures' moves
accepted), which the brief rules out.
