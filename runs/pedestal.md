# The S/H pedestal on the DAC node: attempts (design-review findings T and O)

Row sh_pedestal (ped_max_mv <= 0.5 mV at tt, ss_cold, ff_hot). "bench" is
`signoff sim signoff/tdac.toml sh_pedestal --corner C --samples 0 --out build/DIR`
(benches/sh_pedestal.py: the core with the tester's trim replayed, codes 0, 26, ... 255 held across
PHI's fall, one transient); "ext" is tdac.toml's drawn array (its extraction), "sch" the same with
`--schematic` (every block its schematic). "fixture" is a scratch deck, not committed: tdac_sh
alone with a current into tdac_load and an ideal C_node on IN, PHI through 1 kOhm with 0.5 ns
edges, one level a transient, read 0.5 ns before and 10 ns after the fall; it sizes effects fast
and is never a row's figure. 2026-12-23, the machine shared with two other workers.

## Attempts (figures in mV: worst magnitude over 0-1 V, and at code 0)

| # | tdac_sh | Run, view | tt | ss_cold | ff_hot | Kept |
|---|---|---|---|---|---|---|
| 0 | as on main: gate IN to OUT, nfet 2 x 2/0.25, pfet 2 x 3/0.35, half-size dummies | bench, ext (build/p0*) | 0.624 (code 26); code 0 -0.443 | 0.755 (code 0) | 0.855 (code 0); bow 0.834 | was |
| 0f | the same | fixture, C_node 0.1 / 0.3 / 1 pF | 1.98 / 0.40 / 0.40 (0.1 pF: -1.98 at 0 V, +1.79 at 0.9 V) | 1.37 / 0.27 (0.1 / 0.3 pF) | 3.59 / 0.72 (0.1 / 0.3 pF) | - |
| 1f | 0 with dummies 3/4 of the main device (for the split at the node) | fixture, 0.1 / 0.3 pF | 4.49 / 6.09 | 3.40 / 4.48 | 6.02 / 8.12 | no |
| 2f | 0 with a 0.37 pF MiM on IN | fixture, 0.1 / 0.3 pF | 0.008 / 0.216 | 0.004 / 0.092 | 0.028 / 0.681 | no: moves with C_node |
| 3f | 0 with I1, I2 4 x wider (faster gate edges) | fixture, 0.1 / 0.3 pF | 1.62 / 0.34 | | 3.21 / 0.61 | no |
| 4f | gate on M; M = C_H's MiM (15 x 15) fed from IN through 1 kOhm (ideal R) | fixture, 0.1 / 0.3 / 1 pF | 0.025 / 0.039 / 0.045 | | 0.081 / 0.129 / 0.154 | led to 1, 2 |
| 5f | 4f with a 13.5 x 13.5 MiM on M | fixture, 0.1 / 0.3 pF | 0.162 / 0.167 | 0.095 / 0.101 | 0.306 / 0.262 | no: C_M must equal C_H |
| 1 | 4f with 508 Ohm of res_high_po_1p41 (l = 1 um) | bench, ext (build/p1*) | 0.104 | | 0.396 (1 V) | no: margin at ff_hot |
| 2 | 4f with 1 kOhm of res_high_po_1p41 (l = 3.13 um), pfet 2 x 4/0.35 and its dummy 4/0.35 (R_on) | bench, ext (build/p2*) | 0.065; code 0 +0.007 | 0.025; code 0 +0.016 | 0.315 (1 V); code 0 -0.004; bow 0.311 | yes |
| 2 | the same, the committed bench (155 ns of sample a level) | bench, ext (build/p3tt, p3ff_hot) | 0.068 | | 0.316; bow 0.312 | |
| 3f | 2 with C_M 10.6 x 10.6 um (half of C_H), for settling | fixture, 0.05 / 0.5 pF | 0.72 / 0.62 (-0.60 at 0 V, +0.72 at 0.9 V) | 0.35 / 0.37 | 1.76 / 1.31 (-0.92 at 0 V, +1.76 at 1 V) | no: still isolated from the node, but the split leaves C_H; tt and ff_hot differ by 1.5-2.5 x, so no dummy size cancels both |

Fixture 4f-2f at 1 pF against 0.1 pF: the old gate's pedestal moves 2 mV with the node (0.1 to
0.3 pF), the isolated gate's by 0.02-0.1 mV.

## The other rows of tdac_sh with attempt 2 (bench, as named)

| Row | Run | Before (attempt 0) | Attempt 2 |
|---|---|---|---|
| sh_ron (<= 5 kOhm) | sh_ron, ss_cold, sch | 3.86 kOhm at 0.90 V | 4.30 kOhm at 0.85 V (with 2 x 3 um pfets: 4.97) |
| sh_leak (<= 1 nA) | sh_leak, ff_hot, sch | 0.106 nA; cout 0.431 pF | 0.106 nA; cout 0.433 pF |
| droop (<= 0.25 LSB) | droop, ff_hot, ext | 0.019 LSB (design review) | 0.0184 LSB |
| settle (<= 0.5 LSB) | settle, ss_cold, ext (today's drawn array) | 0.361 (datasheet [R2]) | **1.116 (missed)** |
| settle_hot_lowv (<= 0.5; 0.4 aimed) | settle, ss_cold at 85 C, ext | 0.816 (missed) | **1.913 (missed)** |

C_M adds 0.46 pF to what the sample phase must recover through the load (tau ~ R_L (C_node +
C_M + C_H)); on the drawn array of today (0.88-1.06 pF at full scale) that misses settle.

## On main's new array (merged at 52340fc; one cascode and switch pair a bit)

main's drawn array (layout/tdac_array.py) is still the per-unit one: the merge changed the
array's schematic only, so tdac.toml's runs (ext) read the old drawn array, and these runs use
`--schematic`, where the array is the new schematic. Attempt 2, the committed bench.

| Run | View | ped_max_mv (level) | ped_code0_mv | ped_bow_mv | pre_drift_uv | Wall |
|---|---|---|---|---|---|---|
| sh_pedestal, tt (build/p5tt) | sch, new array | 0.048 (0.90 V) | -0.004 | 0.050 | 7 | ~45 s |
| sh_pedestal, ss_cold (build/p5ss_cold) | sch, new array | 0.023 (0.48 V) | +0.006 | 0.029 | 9 | 40 s |
| sh_pedestal, ff_hot (build/p5ff_hot) | sch, new array | 0.259 (1.02 V) | -0.028 | 0.248 | 13 | 43 s |
| sh_pedestal, tt (build/p4tt) | ext, today's drawn array | 0.068 (0.89 V) | +0.007 | 0.079 | 28 | 123 s |
| sh_pedestal, ff_hot (build/p4ff_hot) | ext, today's drawn array | 0.316 (1.02 V) | -0.004 | 0.312 | 23 | 133 s |

Settling with attempt 2 on the new array (`signoff sim signoff/tdac.toml settle --corner ss_cold
--samples 0 --schematic --out build/s5`): the bench exits 1 at its new C_node probe (`ac` after
the figures' transient and operating points: "source stepping failed" at the open-switch
operating point), so err_lsb was computed by hand from that run's settle.txt and the session
log's operating points with tools/measure.settle_err_lsb, as the bench does: **0.258 LSB at
ss_cold (met), 0.691 LSB at ss_cold moved to 85 C (settle_hot_lowv missed)**, both on the 0 ->
255 step; runs/settle.md on main gives 0.075 and 0.095 LSB for the same array with the gate of
attempt 0. C_M adds 0.46 pF (0.54 pF at cap high) to the sample phase's 1.1 pF: tau ~ 18 ns in
place of ~12.5 ns at 11.4 kOhm, and 100 ns leaves ~10 times the residue. Attempt 2 meets the
pedestal at every corner on both arrays and is not a finished design: it trades settle_hot_lowv
for it.

## Finding O: the held level at code 0, taken apart

Scratch runs (not committed): the core as tdac_bench builds it, drivers through 1 kOhm, codes 0,
0, 255, 0, 127, 0, 0 at 5 MHz (benches/tdac_bench.update_waves), VHOLD read 0.5 ns before PHI
falls, 4 ns after (before the next code at 5 ns) and 95 ns after (whole's read time); the settled
level is VHOLD at the operating point with code 0 and PHI high. "no comparator gate": XMI1's gate
on CREF in place of VHOLD. Netlists of build/p0tt and p0ff_hot (attempt 0) and p2tt (attempt 2),
ext (today's drawn array). In mV; three code-0 updates: after 0 (next 255), after 255 (next 127),
after 127 (next 0).

| Part | attempt 0, tt | attempt 0, ff_hot | attempt 2, tt |
|---|---|---|---|
| settled node at code 0 | +0.005 | +0.005 | +0.005 |
| sample residue (before the fall - settled) | +0.002 / +0.008 / +0.007 | 0.000 / +0.006 / +0.006 | +0.004 / **+0.198** / +0.102 |
| pedestal, the fall to +4 ns | -0.445 / -0.442 / -0.663 | -0.796 / -0.857 / -0.857 | +0.008 / -0.003 / +0.003 |
| of it, the comparator pair's gate (with - without) | 0.000 / +0.003 / +0.039 | | |
| PHI's coupling: VHOLD's spike within 1.5 ns of the fall (gone by 1 ns) | -9.6 to +0.43 | -12.0 to -12.9, +0.3 to +0.44 | -8.9 to +0.41 |
| hold, +4 to +95 ns (drivers' edges, the node's step through the open gate, droop, the comparator) | +0.021 / +0.067 / +0.072 | -0.002 / +0.078 / +0.088 | +0.022 / +0.069 / +0.073 |
| of it, without the comparator pair's gate | -0.004 / -0.004 / +0.004 | | |
| held at +95 ns | -0.418 / -0.363 / -0.580 | -0.793 / -0.768 / -0.759 | +0.039 / +0.268 / +0.183 |

The whole bench's -0.33 to -0.41 mV (tt) and -0.59 to -0.69 mV (ff_hot) are the pedestal at 0 V
(-0.44 to -0.66 mV tt, -0.80 to -0.86 mV ff_hot), less +0.02 to +0.09 mV that the comparator
pair's gate puts on VHOLD in the hold phase (its drain and source settle after VHOLD falls to 0 V
and reach the gate through Cgd and Cgs: without that gate the hold moves 0.004 mV); the drivers'
edges and the node's step through the open gate move VHOLD by less than 0.004 mV; PHI's coupling
is a spike of -9 to -13 mV that the dummies take back within 1 ns and leaves nothing held. With
attempt 2 the pedestal at 0 V is below 0.01 mV; the code-0 level is then the comparator's +0.02 to
+0.07 mV and, on today's array, the sample residue of up to +0.2 mV (settling, above).

## C_H and C_M sized against settling (after the per-bit array landed)

Attempt 2 (15 x 15 um MiMs) met the pedestal but left settle_hot_lowv at 0.691 LSB on the per-bit
array's schematic. Each line is one `signoff sim` of a copy of signoff/tdac.toml whose tdac_sh
differs only as said, no mismatch, 2026-12-23; "sch" the per-bit array's schematic, "drawn" its
extraction (layout at 66d5d75).

| # | tdac_sh | View | sh_pedestal tt / ss_cold / ff_hot (mV) | settle_hot_lowv (LSB) | Kept |
|---|---|---|---|---|---|
| 3 | MiMs 12 x 12 um, pfet dummy 4 um | sch | - / - / 0.723 (-0.72 at 1 V) | 0.149 | no: the pedestal at 1 V |
| 4 | MiMs 13.5 x 13.5 um, pfet dummy 4 um | sch | 0.081 / - / 0.426 | 0.334 | no: ff_hot's margin |
| 5 | 4 with the pfet dummy 3.8 um | sch | 0.382 / - / 0.394 | | no |
| 6 | 4 with the pfet dummy 3.9 um | sch | 0.159 / 0.070 / 0.078 | 0.334 (settle at ss_cold 0.050) | led to 7 |
| 6 | the same | drawn | | 0.446 | no: over the 0.4 LSB aimed at |
| 7 | MiMs 12.5 x 12.5 um, pfet dummy 3.9 um | drawn | 0.147 / 0.079 / 0.205 | 0.277 (settle at ss_cold 0.049) | yes |
| 7' | 7 with the pfet dummy 3.85 um | drawn | - / - / 0.103 | | no: tt moves the other way |

Attempt 7 with the rest: sh_ron 4.30 kOhm at 0.85 V (ss_cold), sh_leak 0.106 nA and C on OUT
0.310 pF (ff_hot), droop 0.026 LSB (ff_hot), all drawn array where the array is listed. CI's run
of 78ba96c read 0.157 / 0.079 / 0.206 mV and 0.274 LSB (runs/ci.md).
