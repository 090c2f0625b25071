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
