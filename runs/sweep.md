# The sweep's method: attempts (2026-12-22)

What was run: the circuit of benches/sweep.py (gate tables) or of tdac_core (drivers), on the
extracted array of commit 51414ce, tt, no mismatch draw, the tester's replay first; one ngspice
run a variant (single thread), up to six side by side on 8 cores, so the seconds compare only
roughly; iterations and timesteps are ngspice's `rusage` counts. The scripts were throw-away
experiment harnesses outside the repository (not committed); the method they chose is
benches/sweep.py's (doc/failures.md, item 41). "Off" is the largest difference over the 256 codes
from the committed sweep of the day (100 ns stepped transient, which itself reads up to 52 uV
under the operating point at full scale); "vs op" is the largest difference from operating points
solved at 20 codes (0-4, 63-65, 127-129, 191-193, 242-244, 253-255), where that was run.

| Variant | Integration, step limit, hold | Tran (s) | Iterations | Timesteps (rejected) | DNL / INL (LSB) | Off | vs op |
|---|---|---|---|---|---|---|---|
| base | gear 2, 10 ns, 100 ns stepped | 183 | 26,407 | 9,270 (1,082) | 0.0019 / 0.0296 | 0 | 52 uV |
| trtol50 | as base, trtol 50 | 134 | 17,593 | 6,337 (246) | 0.0019 / 0.0296 | 0.7 uV | |
| X1 | as base, trtol 1000 | 103 | 13,775 | 5,129 (0) | 0.0019 / 0.0296 | 0.6 uV | |
| max50 | gear 2, 50 ns, 100 ns stepped | 167 | 23,811 | 7,746 (994) | 0.064 / 0.049 | 233 uV | |
| hold30 | gear 2, 10 ns, 30 ns stepped | 158 | 22,870 | 7,463 (1,077) | 0.219 / 0.222 | 513 uV | |
| lin100, lin50 | gear 2, code ramp without corners | 120-134 | 14,534-16,936 | ~5,100 (1,400-1,800) | 0.27-1.38 | 1.0-6.8 mV | |
| X4, X6, Y1-Y3, Y5 | trtol 1000, code ramp without corners, 0.1-1 us holds | 40-65 | 5,661-9,869 | 1,039-1,404 | 0.22-4.2 | 1.2-15.6 mV (readings between timesteps) | |
| Z1, Z2 | Euler, ramp with corners, 1 us / 0.5 us holds, step H/5 | 88-105 | 12,489-13,903 | ~2,200 (38-49) | 0.005 / 0.024 | 39-47 uV | 19-24 uV |
| Z3 | Euler, ramp with corners, 2 us hold, 0.5 us steps | 44 | 5,841 | 1,796 (0) | 0.0017 / 0.0236 | 51 uV | 6.2 uV |
| **W1 = E4 (taken)** | **Euler, ramp with corners, 4 us hold, 1 us steps, gates over +0.02..0.10** | **37** | **5,848** | **1,797 (0)** | **0.0005 / 0.0235** | **52 uV** | **0.8 uV** |
| W2, W3, W4 | Euler, step H/2 (4, 10 us holds) or 2 us hold with 1 us steps | 92-105 | 16,056-16,612 | ~1,600 (74-81) | 0.0005-0.0031 | 51-52 uV | 0.6-11.7 uV |
| E1 | as W1, gates over +0.01..0.05 | 92 | 17,964 | 2,133 (84) | 0.0005 / 0.0235 | 52 uV | 0.3 uV |
| E2 | as W1, gates over +0.05..0.25 | 37 | 7,138 | 1,821 (8) | 0.0013 / 0.0235 | 52 uV | 3.8 uV |
| T3 | as W1 but the code stepped in 10 ns (gate tables) | 80 | 13,145 | 4,609 (0) | 0.0005 / 0.0235 | 52 uV | 0.2 uV |
| D1, D2 | through tdac_drv: Euler, ramp with corners, D over +0.02..0.10 or 0.20 | 147-178 | 32,294-40,358 | 2,493-2,796 (173-252) | 0.0005 / 0.0235 | 52 uV | 0.2-0.4 uV |
| D3 | as D1 with corners at the D edges too | 196 | 35,771 | 5,425 (143) | 0.0005 / 0.0235 | 52 uV | 0.4 uV |
| D4, D6 | through tdac_drv: code stepped in 1 ns, 4 us / 2 us holds | 103-107 | 16,890-17,402 | ~5,200 (0) | 0.0005 / 0.0235 | 52 uV | 0.2-0.4 uV |
| **D5 (taken for array_sweep)** | **through tdac_drv: code stepped in 10 ns, D over its middle 60%, 4 us hold, 1 us steps** | **83** | **14,258** | **4,609 (0)** | **0.0005 / 0.0235** | **52 uV** | **0.2 uV** |
| D7, D8, D9 | as D5 with 30 ns or 100 ns code steps, or 8 us holds with 2 us steps | 77-116 | 14,766-22,258 | 3,889-4,865 (0-75) | 0.0005 / 0.0235 | 52 uV | 0.1-0.3 uV |
| D10 | through tdac_drv with the pins' own PWL sources (0.5 ns edges) | 130 | 27,828 | 3,097 (98) | 4.08 | 15.9 mV (the PWL's 5-digit times merge corners 0.5 ns apart at ~1 ms) | 3.7 mV |

Checks of the taken method through signoff (`signoff sim ... --out /tmp/...`, the committed bench):

| Run | Wall, CPU | Figures |
|---|---|---|
| sweep, tt, no mismatch (`-j 1`, array_sweep beside it) | 66 s, 64 s | DNL 0.00052, INL 0.0235 LSB, static_check_uv 0.77 |
| sweep, ss_cold, nominal and 2 dies (`--samples 2 -j 2`, two other such runs beside it) | 98 s, 143 s for three runs | DNL 0.114, 0.127 LSB; INL 0.104, 0.133 LSB; static_check_uv 0.94-0.96 |
| sweep, ff_hot, nominal and 2 dies (same) | 109 s, 162 s for three runs | DNL 0.082, 0.102; INL 0.117, 0.122; static_check_uv 0.26-0.36 |
| the previous bench (commit 51414ce), ss_cold, the same 2 dies (`-j 3`) | 162 s, 449 s for three runs | DNL 0.115, 0.127; INL 0.109, 0.135; static_check_uv 39.3-39.5; levels within 39.5 uV of the new bench's |
| array_sweep, tt (`signoff/tdac_array.toml`, through tdac_drv) | 124 s, 123 s | DNL 0.00053, INL 0.0235 LSB, static_check_uv 0.039 |

## Operating points: solver and options (same circuit, tt, nominal, four side by side)

The tester's replay (two operating points), then one `op` at each of codes 255, 0, 127 and 128
(each from ngspice's own start; "gmin" counts the fallback notes in its output), seconds each:

| Options | Replay | 255 | 0 | 127 | 128 | V(IOUT) at 255 |
|---|---|---|---|---|---|---|
| none (the sparse solver) | 3.9 | 3.72 (gmin 2) | 1.99 (0) | 3.72 (2) | 4.09 (2) | 0.992394136 |
| noopiter | 2.9 | 3.70 (2) | 3.42 (2) | 3.73 (2) | 3.48 (2) | 0.992394136 |
| gminfactor=100 | 3.9 | 5.54 (2) | 2.28 (0) | 4.91 (2) | 5.69 (2) | 0.992394135 |
| **klu (taken for every session)** | **1.0** | **1.30 (2)** | **0.25 (0)** | **1.29 (2)** | **1.20 (2)** | **0.992394136** |

The levels agree to 1 nV (128: 0.498230854 against 0.498230855 V). With KLU in the session's deck,
the committed sweep at tt (`signoff sim signoff/tdac.toml sweep --corner tt --samples 0 -j 1`,
nothing beside it) took 36.5 s in place of 58-66 s, with the same figures (static_check_uv 0.774);
fs (5 runs), atest_offset and headroom at tt printed the same figures as CI's run of 91592ae.

## After CI: smaller sweeps and other savings tried (not taken)

Same harness and circuit (gate tables, tt, nominal), "vs op" over the same 20 codes:

| Variant | Tran (s) | Iterations | Timesteps (rejected) | vs op |
|---|---|---|---|---|
| taken method (4 us, 1 us steps), four side by side | 33.6 | 5,848 | 1,797 (0) | 0.8 uV |
| the same, eight side by side (8 runs) | 31.3-39.7 | | | |
| 3.5 us holds, gates over +0.02..0.10 | 63.3 | 13,402 | 1,750 (52) | 1.8 uV |
| 3.5 us holds, gates at the taken method's times (+0.0229..0.1143) | 32.5 | 5,329 | 1,542 (0) | 2.8 uV |
| 3 us holds, gates over +0.02..0.10 | 96.8 | 19,106 | 1,938 (99) | 3.5 uV |
| 3 us holds, gates at +0.027..0.133 | 35.0 | 5,341 | 1,542 (0) | 4.8 uV |
| 2.5 us holds, gates at +0.032..0.16 | 32.7 | 4,828 | 1,287 (0) | 11.6 uV |
| 4 us, 1.33 us steps | 115.8 | 19,705 | 1,950 (102) | 1.3 uV |
| taken method with device bypass (bypass=1) | 25.3 (30.9 without, side by side) | 5,849 | 1,797 (0) | 15.6 uV |

The model bench with 5 ns in place of 2 ns as its segments' largest timestep (`signoff sim
signoff/tdac.toml model --corner tt --samples 0`, 8 workers, nothing else running): 176 s wall,
833 s CPU; the transistors' held levels moved by up to 220 uV (code 127; mean +10 uV) and
max_err_lsb read 0.071 at code 251 in place of 0.103 at code 35: not taken.

## The sweep's cost by method (2026-12-23; design-review finding P3)

What was run: the dies of commit acf6348 (header and netlist from `signoff sim signoff/tdac.toml
sweep --corner C --samples 2` run folders: tt nominal; ss_cold and ff_hot nominal and samples 1
and 2; array_sweep's tt, ss_cold and ff_hot), the gate-table circuit unless said, through
throw-away harnesses outside the repository (not committed) that call benches/sweep.py's own
functions; the tester's replay first in every run. Newton iterations are ngspice's `rusage`
counts, per-step counts from stopping the transient after every timestep. The machine was shared
with other helpers (load average 0.5-3 on 8 cores) and two of these runs went side by side, so
seconds compare only within a pair. "Off" is the largest difference over the 256 codes from the
committed bench's levels on the same die; "vs op" the largest difference from operating points at
25 codes (0-3, 31, 32, 63, 64, 95, 96, 127-129, 159, 160, 191, 192, 223, 224, 236, 244, 248,
252, 254, 255) where that was run. The committed bench itself is 1.08 uV off those operating
points at tt (code 192), 0.24 at ss_cold and 4.45 at ff_hot (code 192; 3.97 at 128).

Where the committed method's iterations go (tt, one die: 6,244 in the transient, 1,797 timepoints;
the replay's operating point 226, the four check operating points 1,553, the transient's own ~280):

| Step after a code's corner (us) | 0-0.1 | 0.1-0.3 | 0.3-0.7 | 0.7-1.5 | 1.5-2.5 | 2.5-3.5 | 3.5-4 |
|---|---|---|---|---|---|---|---|
| Newton iterations, mean of 255 codes | 3.1 | 7.3 | 4.3 | 2.4 | 2.0 | 2.0 | 2.0 |

A step in which nothing moves costs 2 (gates frozen: 470 iterations for 236 timepoints); bit 0
flipping alone costs as much a code as the whole sweep (~9 iterations above 2 a step; flips at one
corner share them); the 127 -> 128 carry 159. The residue that the last steps remove is VBC's
recovery (tau ~0.7 us at tt, ~1.4 us at ff_hot), kicked at every carry and, at ff_hot near full
scale, at every flip (bit 0's common node moves between 0.39 V dumped and 1.03 V on): 21-31 uV
on VBC 1.5 us after a one-bit flip at codes 244-255.

Operating points (the four of the bench and the replay's; Newton iterations at codes 255 / 0 /
127 / 128, nominal dies):

| Options | tt | ss_cold | ff_hot |
|---|---|---|---|
| none (committed) | 392 / 337 / 416 / 408 | 185 / 211 / 340 / 216 | 92 / 53 / 235 / 297 |
| noopiter | 291 / 236 / 315 / 307 | | |
| itl1=20 | 392 / 337 / 416 / 408 | | |
| gminfactor=3 | 222 / 215 / 218 / 218 | 240 / 264 / 361 / 249 | 92 / 53 / 211 / 211 |
| noopiter, gminfactor=1.5 / 2 / 5 / 30 | 213 / 148 / 265 / 281 at 255 | | |
| noopiter, gminsteps=5 or 20 | fails ("spice3 gmin stepping failed") | | |
| **noopiter, gminfactor=3 (taken)** | **121 / 114 / 117 / 117** | **139 / 163 / 260 / 148** | **111 / 104 / 110 / 110** |

With the taken options every node of those operating points (5,738 vectors) agrees with the
default's within 0.18 nV, V(IOUT) within 0.15 nV, the replay's ATEST reading within 0.25 nV and
the trim code is the same, on six dies (tt; ss_cold nominal, samples 1 and 2; ff_hot nominal and
sample 2) - except VHOLD and the comparator pair on it (co1, co2, cs), up to 1.2 mV apart: with
the sample switch open VHOLD is defined only by leakage, and any two ways to the operating point
leave it somewhere else within Newton's tolerance. A 10-point `.dc` in the session's mode
(ngbehavior=hsa, an operating point from scratch at every point) took 4,089 iterations and 6.4 s
with the default options, 1,170 and 2.1 s with the taken ones (tt).

The sweep (tt nominal unless said):

| Variant | Iterations | Timepoints (rejected) | Off | vs op | Note |
|---|---|---|---|---|---|
| committed | 6,244 | 1,797 (0) | 0 | 1.08 uV | 11.0-13.6 s |
| **abstol 1e-10 (TRAN_ABSTOL, taken)** | **5,886** | **1,797 (0)** | **0.001 uV** | | as every other transient of the project |
| + nodedamping; reltol 3e-3, itl4=6 or vntol 1e-5 with the holds by bit below | 5,884; 4,905-4,911 | | | | no change |
| abstol 1e-9 with the holds by bit below | 5,019 | 1,325 (2) | | | worse than 1e-10 |
| gates moved over one step, edges +0.001..0.024 (itl4=50) | 7,063 | 1,820 | | | the first step 12.6 iterations |
| other edges (0.001/0.025/0.075, 0.001/0.025/0.175, SWB later 0.10-0.175, 0.005/0.03/0.03/0.10) | 7,719-10,262 | | | | a full swing a step costs 8-14 |
| gates half-way in the first or last fifth of their window | 9,221 | 1,838 | | | |
| hold 15 us, steps 10 us, edges 0.02/0.10/0.20 | 11,452 | 1,284 (42) | 1.0 uV | | rejected steps |
| hold 1.5 us, steps 1 us (4-5 steps a code), several edges, reltol 1e-3 or 1e-5 | 5,173-9,450 | 1,125-1,200 (3-21) | 7.4-10.6 uV | | VBC not settled |
| hold 16 us, steps 4 us | 6,458 | 1,819 (5) | 0.95 uV | | |
| hold 6 us, steps 2 us (6 steps a code), gates at 0.16-0.8 us | tt 5,651, ff_hot 6,009, ss_cold 5,596 | ~1,550 (1-4) | 0.28 / 1.51 / 0.13 uV | 0.80 / 2.93 / 0.34 uV | -4% at tt: not taken |
| holds by the highest bit flipped: 2.5 us (5 steps) to bit 5, 4 us above | 4,857 | 1,293 (0) | 1.91 uV | | bit-5 carries |
| **the same, 2.5 us to bit 3** | **4,911** | **1,317 (0)** | **0.50 uV** | | **tt; not taken:** |
| the same, ss_cold nominal, sample 2 | 5,123-5,150 | 1,329-1,333 (3-4) | 0.27 uV | | |
| the same, ff_hot nominal, sample 1 | 5,508-5,617 | 1,321-1,325 (1-2) | 3.9, 6.6 uV | 2.1-4.5 uV at 236-255 | the committed 0.5-1.0 there |
| the same scaled (steps 2 us or 0.5 us) | 5,049, 5,151 | | 2.4 uV | | |
| one-step swap (no timepoint with both switches on), hold 15 us, steps 10 us, itl4=50 | tt 5,680, ff_hot 5,292 | ~1,115 (3-4) | | tt 0.24, ff_hot 0.67 uV | more exact than committed, but |
| the same, ss_cold | 17,927 | 1,529 (103) | | 0.12 uV | rejected steps: not taken |
| one-step swap, hold 6 us, steps 4 us | tt 5,715 (5 rej.), ss_cold 13,565 (68), ff_hot 5,206 (1) | | | 0.74 / 0.29 / 2.7 uV | not taken |
| device bypass (bypass=1) | 6,405 | 1,813 (4) | 1.56 V | | the transient's operating point at code 0 read 1.559 V: a false solution |
| bypass=1, reltol 1e-5 | 6,382 | 1,805 (2) | 0.65 uV | | 8.5 s against ~12; not taken after the line above |
| bypass or reltol set while the transient is paused after t = 0 | 5,917 | | | | ignored: options are read when an analysis starts |
| 1 uF on VBC and on VBP (diagnostic only) | 6,119 | 1,820 | | | the bias lines cost no Newton iterations |

A DC sweep (vcode stepped, tables of the same gates): in the session's mode ngspice solves an
operating point from scratch at every point (ngbehavior=hsa; the kit's start-up file sets it to
"assert BSIM compatibility mode with nf vs. W"). ngspice applies that flag whenever it reads a
file, so `set ngbehavior=a` followed by reading a one-line command file (`source`) turns it off
for the loaded circuit without reparsing it; `set ngbehavior=a` alone does not, and
ngbehavior=a in the start-up file (with wnflag=1) took the deck's load from 1.6 to 6.7 s. With the
flag off (tt unless said):

| DC variant | Iterations | Points (in gmin stepping) | Off | vs op |
|---|---|---|---|---|
| one point a code | 10,597 | 256 (16) | 1.08 uV | 0.001 uV |
| Gray order / every code twice | 11,132 / 10,809 | 256 / 512 | 1.08 / 8.0 uV | |
| gates in two half-steps (incoming on, then outgoing off) | 5,635 | 511 (4) | 1.08 uV | 0.09 uV |
| two half-steps, four for carries of bit 4 and up | 4,599 | 541 (2) | 10.4 uV | 10.6 uV (Newton's tolerance) |
| the same, reltol 1e-4 / 1e-5 / 1e-6 | 4,854 / 5,077 / 5,275 | 541 (2) | 10.4 / 3.9 / 1.08 uV | 0.0 uV at 1e-6 |
| the same, reltol 1e-6, operating points as taken above | 4,762 | 541 (2) | 1.08 uV | 0.0 uV |
| the same, with bypass=1 | 4,692 (6.8 s against 9.0) | 541 (2) | 1.08 uV | 0.0 uV |
| the same, ff_hot | 4,736 | 541 (3) | 4.45 uV | |
| the same, ss_cold | 19,425 | 541 (56) | 0.70 uV | |
| both gates of a bit moved together | 18,985 | 1,277 (27) | | |
| VHOLD on 1 GOhm to VSS (diagnostic only), codes 0-63, one point a code | 1,507 against 3,775 | | | |

A point where the incoming switch turns on took 6.0 iterations, one where switches turn off 11.6.
VHOLD, left to leakage with the sample switch open, costs most of the DC sweep's iterations at low
codes at tt, but neither the fallbacks at ss_cold (53 of the 56 stay with the diagnostic 1 GOhm on
VHOLD; 50 with 1 MOhm on ATEST too) nor what sends the operating points into gmin stepping (with
the diagnostic 1 GOhm they still fall back, ~100 iterations fewer). Not taken: the DC sweep needs
the flag turned off behind the kit's mode, tight reltol, and fails at ss_cold.

Taken (benches/sweep.py): the operating points' options, abstol 1e-10 in the transient, and the
step back to code 0 after 255. Before it the code-0 term of static_check_uv compared the
transient's operating point at t = 0 with a second operating point at code 0, the same
computation; now the reading after the full-scale step down is compared with the transient's
operating point, and the separate operating point at 0 is gone. The levels of the new bench
against the committed one on the same die:

| Die | Levels, largest difference | DNL (LSB) | INL (LSB) | static_check_uv | Code 0 after the step back |
|---|---|---|---|---|---|
| tt | 0.001 uV | 0.000651376 -> 0.000651462 | 0.0216438 | 0.91991 -> 0.920094 | 0.0001 uV |
| ss_cold | 0.003 uV | 0.000422356 -> 0.000422392 | 0.0115149 -> 0.0115148 | 0.202298 -> 0.198987 | 0.0000 uV |
| ss_cold sample 1 | 0.078 uV | 0.117428 -> 0.117448 | 0.105806 | 0.20488 -> 0.203562 | 0.0000 uV |
| ss_cold sample 2 | 0.008 uV | 0.220954 | 0.177473 | 0.183352 -> 0.183398 | 0.0001 uV |
| ff_hot | 0.010 uV | 0.00177622 -> 0.00177362 | 0.0526985 -> 0.0526983 | 3.96548 -> 3.96541 | 0.42 uV |
| ff_hot sample 1 | 0.011 uV | 0.0864198 | 0.0985264 -> 0.0985263 | 3.95911 -> 3.95916 | 0.36 uV |
| ff_hot sample 2 | 0.009 uV | 0.16088 | 0.157071 | 3.625 -> 3.62497 | 0.39 uV |
| array_sweep tt / ss_cold / ff_hot | 0.36 / 0.20 / 0.37 uV | 0.000669 -> 0.000671 / 0.000441 -> 0.000449 / 0.00179 -> 0.00178 | | 0.97 / 0.19 / 3.88 | 0.0001 uV at tt |

The trim code was the same on every die. Cost a die (the bench's own run from its session's
start to its figures; two at a time, the committed bench beside the new one):

| Die | Committed: seconds, iterations | New: seconds, iterations |
|---|---|---|
| tt | 14.35, 8,360 | 11.81, 6,542 |
| ss_cold | 15.60, 7,819 | 14.23, 7,021 |
| ss_cold sample 1 | 13.38, 7,452 | 13.89, 7,303 |
| ff_hot | 14.41, 7,891 | 13.11, 7,148 |
| ff_hot sample 2 | 14.84, 7,988 | 13.98, 7,265 |
| array_sweep tt / ss_cold / ff_hot | 27.96 / 27.15 / 31.89 s | 26.88 / 26.55 / 31.36 s |

`signoff sim signoff/tdac.toml sweep --corner tt --samples 0 -j 1` with nothing else of this work
running (other helpers' runs on the machine, load average ~1.8-2.2): the committed bench 19.2,
16.0 and 16.7 s, the new one 13.9, 14.1 and 13.9 s (signoff's own extraction of the array
included in both). The goal of finding P3's costing, half the cost a die, is not reached: ~8-18% a
die (the most at tt, where the default operating points were dearest), and the transient, ~23
Newton iterations a code, is ~85% of what is left.
