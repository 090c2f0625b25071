# Crossings of the specification's ranges

The specification's "Check": before the corners count as closed, each block's shortest bench runs
once, outside CI, at the crossings that its ranges allow. `make crossings` runs them with
crossings/tdac_crossings.toml (its own corners, outside signoff/, so CI does not run it; `signoff
validate` accepts it). Run once on 2026-12-22 on the files of commit 93cee68, on this machine
(two ngspice runs at a time): 12 min 29 s wall, 24 core-minutes. Every figure is from the
**schematic** (no block is drawn yet; tdac_core's wire loads are estimates), with no mismatch
draw, each bench replaying the tester's trim on its die first where it depends on full scale.

| Crossing (corner name) | Process | VDD | Temp | res, cap |
|---|---|---|---|---|
| ss_cold_rlow | ss | 1.62 V | -40 C | low |
| ss_hot_lowv | ss | 1.62 V | 85 C | high |
| ff_hot_lowv | ff | 1.62 V | 85 C | low |
| ff_cold_highv | ff | 1.98 V | -40 C | low |
| tt_rchigh | tt | 1.80 V | 27 C | high |
| tt_rclow | tt | 1.80 V | 27 C | low |

Blocks and their benches: tdac_ref, tdac_array and tdac_load by bias (operating point at trim 8,
untrimmed), headroom (the MSB unit at code 255 on the trimmed die, and at the tester's reading)
and fs (held full scale after trim); tdac_drv with the rest by settle; tdac_sh by sh_ron, sh_leak
and sh_pedestal; tdac_mux by mux_ron; and the static sweep (INL, DNL, one die) at the two
crossings with the least and the most trim.

## Figures

| Bench: figure (row's limit) | ss_cold_rlow | ss_hot_lowv | ff_hot_lowv | ff_cold_highv | tt_rchigh | tt_rclow |
|---|---|---|---|---|---|---|
| trim code picked (fs, headroom, settle) | 15 | 3 | 14 | 14 | 3 | 15 |
| fs: fs_err_pct (+/-1.5% at 27 C; drift reported) | -2.78 (drift, -40 C) | +2.35 (drift, 85 C) | +2.24 (drift, 85 C) | -3.53 (drift, -40 C) | **+0.14** | **+0.79** |
| headroom: cas_margin_v, trimmed (budget >= 0.06 V) | 0.260 | **0.077** | 0.093 | 0.630 | 0.342 | 0.339 |
| headroom: src_margin_v, trimmed (budget >= 0.06 V) | 0.128 | 0.221 | 0.174 | 0.136 | 0.196 | 0.158 |
| headroom: common_minus_out_v, trimmed (<= 0.03 V) | 0.021 | 0.012 | 0.009 | 0.010 | 0.010 | 0.013 |
| headroom: tester_cas_margin_v (27 C, 1.80 V, trim 8) | 0.479 | 0.218 | 0.484 | 0.484 | 0.217 | 0.489 |
| bias: cas_margin at trim 8, untrimmed (no row) | 0.388 | -0.044 | 0.227 | 0.755 | 0.217 | 0.489 |
| bias: vout at trim 8 (V) | 0.817 | 1.155 | 0.881 | 0.831 | 1.129 | 0.847 |
| settle: err_lsb (<= 0.5 LSB) | 0.20 | **0.88 (missed)** | 0.36 | 0.24 | **0.50 (missed: 0.5015)** | 0.20 |
| sh_ron: ron_max_kohm (<= 5) | 3.86 | 2.34 | 1.51 | 0.53 | 1.34 | 1.34 |
| sh_leak: leak_max_na (<= 1) | 0.006 | 0.028 | 0.104 | 0.008 | 0.009 | 0.009 |
| sh_pedestal: ped_max_mv (<= 0.5) | 0.09 | 0.13 | 0.08 | 0.16 | 0.20 | 0.10 |
| mux_ron: ron_max_kohm (<= 5) | 2.78 | 1.46 | 0.91 | 0.41 | 0.85 | 0.85 |
| mux_ron: cin_off_ff (<= 20) | 4.9 | 5.0 | 4.5 | 4.1 | 4.6 | 4.6 |
| mux_ron: leak_max_na (<= 1) | 0.003 | 0.025 | 0.100 | 0.004 | 0.005 | 0.005 |
| sweep: inl_lsb / dnl_lsb, one die, no mismatch (<= 1.0 / 0.8) | 0.045 / 0.001 | 0.042 / 0.002 | | | | |

## What the crossings show

- **Headroom at ss/85 C/1.62 V (doc/failures.md, item 9): settled.** The untrimmed die's cascode
  is in triode there (-0.044 V at trim 8, V(IOUT) = 1.155 V), but a die runs at trim 8 only at the
  tester, at 27 C and 1.80 V, where the same process and load leave 0.218 V. Trimmed (code 3,
  V(IOUT) = 1.023 V after the load's drift to 85 C) the margin is 0.077 V, and the static sweep of
  that die reads INL 0.042 LSB. Kept as rows at ss_cold moved to 85 C: headroom_hot_lowv and
  headroom_tester (>= 0.06 V, the architecture's budget), bench headroom (~15 s).
- **Settling misses hot.** settle reads 0.88 LSB at ss/85 C/1.62 V with res and cap high, and
  0.5015 LSB at tt with res and cap high, against 0.5 LSB; the specification's corner for the row
  (ss, -40 C) reads 0.44 LSB (CI). At the hot crossing VHOLD still rises 0.41 LSB over the last 10 ns
  of the sample phase (settle.txt of the run): the charging of C_H itself is not done, with the
  load ~3% higher at 85 C than at 27 C and the switches slower; the cause is not traced further
  here. Kept as the row settle_hot_lowv (ss_cold at 85 C, <= 0.5 LSB)
  and listed in signoff/pending until the settling work closes it; tt with res and cap high is a
  corner that the locked ones cannot reach, so it is listed with its figure.
- **Full scale at 27 C** holds with the passives at either end at tt (+0.14%, +0.79%); the IREF
  scan (row fs_iref_scan) covers the spread in between. At -40 C and 85 C the drift (-3.5% to
  +2.4%, reported by fs_drift) is the load's temperature coefficient.
- The sample switch and the test mux keep every row at every crossing.

## After the settling work (C_H 15 x 15 um, the resistor replica; runs/settle.md)

Re-run with `signoff sim` on 2026-12-22, settle only, once each:

| Crossing | Array | settle err_lsb (<= 0.5) |
|---|---|---|
| tt_rchigh (crossings/tdac_crossings.toml) | schematic | 0.297 (was 0.5015) |
| ss_hot_lowv (= ss_cold at 85 C, signoff/tdac.toml) | schematic | 0.691 (was 0.88) |
| ss_hot_lowv (= ss_cold at 85 C, signoff/tdac.toml) | extracted | 0.816 |

The headroom at ss, 85 C, 1.62 V on the trimmed die is now 0.094 V (cascode) and 0.20 V (source)
(headroom, schematic). The other blocks' crossings were not re-run after these changes.
