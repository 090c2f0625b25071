# model_steps: the model against the transistors on whole's steps (design-review finding U)

Bench benches/model_steps.py, rows `model_steps` (step_err_lsb <= 0.25 LSB at tt) and
`model_steps_cold` (the same figure at ss_cold, stretch: gates nothing) in signoff/tdac.toml. It
runs benches/whole.py's CODES (full scale both ways, the major carries 127/128, 63/64 and
191/192, 1-LSB steps) through the model in Icarus and through tdac_core by its D pins and PHI,
after a lead-in update at code 0, and compares the held level of every update (VHOLD 95 ns into
the next update's hold, where model.py reads it). The model's parameters come from
benches/model.py's parameter session, which the bench runs itself beside the transistor run.

Each run is `/usr/bin/time -v signoff sim signoff/tdac.toml BENCH --corner C --samples 0 --out
build/DIR`, 2026-12-23, commit 4016b8d, one run at a time, on the 8-core machine shared with the
other helpers (load average 2.7-3.1 during every run: two or three other ngspice runs beside
these; times are rough). The view is the drawn array extracted (`make layout`), every other block
its schematic, no mismatch.

## Figures

| Run | Corner | step_err_lsb (update, code) | residue_model_lsb | residue_transistors_lsb | trim | Wall | CPU (user) | Peak memory |
|---|---|---|---|---|---|---|---|---|
| model_steps | tt | 0.0699 (9: 129 -> 255) | -0.0178 | -0.0009 | 8 | 1 min 26 s | 116 s | 664 MB |
| model_steps | ss_cold | 0.0806 (2: 0 -> 255) | -0.0625 | +0.0033 | 3 | 1 min 07 s | 113 s | 664 MB |
| model_steps, fault bits_crossed applied to a copy of 4016b8d in /tmp | tt | 63.81 (15: 0 -> 64); row missed, exit status 1 | -0.0178 | -0.0118 | 8 | 1 min 19 s | 108 s | 664 MB |
| model (the 256-code ramp), TDAC_MODEL_JOBS=2 | tt | max_err_lsb 0.0215 at code 255 (mean abs 0.0051) | | | 8 | 3 min 39 s | 385 s | 664 MB |

The residues are the held level after 0 -> 255 less the one after 254 -> 255 (negative: left
short). In both runs of model_steps the parameter session is the longer part (81 s at tt, 63 s
at ss_cold, from its folder's times) and the transistor run of 22 updates the shorter (33 s and
48 s). The model row's figure is as before the change (0.0214 LSB in runs/benches.md, last
section).

Per update (model - transistors, LSB):

| Update | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Code | 0 | 255 | 0 | 127 | 128 | 127 | 128 | 129 | 255 | 254 | 255 | 0 | 1 | 0 | 64 | 63 | 192 | 191 | 255 | 0 |
| tt | -0.001 | -0.013 | -0.034 | -0.032 | -0.029 | -0.008 | -0.013 | -0.007 | +0.070 | +0.030 | +0.004 | -0.036 | -0.013 | -0.007 | -0.012 | -0.005 | -0.040 | -0.000 | +0.037 | -0.037 |
| ss_cold | -0.007 | -0.081 | -0.032 | +0.017 | -0.017 | -0.005 | -0.009 | -0.004 | -0.004 | -0.018 | -0.015 | -0.032 | -0.016 | -0.012 | -0.007 | +0.001 | -0.072 | -0.030 | -0.010 | -0.032 |

What they show:
- At tt the worst update is 129 -> 255, where the transistors' held level is 0.29 mV below the one
  after 0 -> 255 (0.992124 against 0.992413 V): the transistors remember which bits switched, the
  model does not. After 255 -> 0 the transistors hold 0.15-0.16 mV at code 0 (0.04 mV after
  1 -> 0, 0.02 mV after the lead-in), the model 0.014 mV after each: 0.03-0.04 LSB.
- The node's law. The array's AC probe at 10 MHz (switch and mux open) reads C_node 0.385 pF at
  code 0, 0.423 at 128 and 0.812 at 255 at tt (0.429 / 0.442 / 0.841 pF at ss_cold); 127 and 128
  read 0.7 fF apart, 191 and 192 5.6 fF. Neither a line in the units on (largest residual
  0.114 pF) nor per-bit terms (C(127) + C(128) - C(0) = 0.46 pF against C(255) = 0.81 pF) hold:
  an on bit's switch runs near saturation at low levels (bit 7 at code 128, tt: 0.16 V across
  it) and hides its common node, and in triode at high ones (21 mV at 255) puts it on IOUT. The
  model takes C_node at knots every 32 units on and at 255, linear between; between the knots
  it is off by at most 9.4 fF (code 191, tt) and 10.5 fF (code 208, ss_cold) at the checked codes
  16, 127, 144, 191, 208, 240, 254.
- The residue after 0 -> 255: the model leaves more than the transistors (-0.063 against +0.003
  LSB at ss_cold), near what the closed form gives for its parameters (-0.077 LSB with
  tau ~ R_L (C_node(255) + C_H) + R_on C_H = 14.4 ns). With
  every knot set to C(128)'s value the model leaves -0.004 LSB at ss_cold and -0.0005 at tt: the
  node recovers through levels where its capacitance is well below the settled level's, which a
  law of the code alone cannot follow (doc/failures.md, item 54). This is the ss_cold figure's
  largest update (0.081 LSB).

## What the step row sees of the model's dynamic terms

Icarus only, on each run's own parameter file and transistor levels (build/steps_*/), one term of
the model changed at a time (a scratch script, not committed):

| Model change | tt: step_err_lsb | tt: residue_model_lsb | ss_cold: step_err_lsb | ss_cold: residue_model_lsb |
|---|---|---|---|---|
| as measured | 0.070 | -0.018 | 0.081 | -0.062 |
| C_node x 2 | 0.313 | -0.316 | 0.673 | -0.653 |
| C_node x 0.5 | 0.079 | -0.000 | 0.068 | -0.003 |
| C_node at C(128) at every knot (the old model's one value, on the new integration) | 0.078 | -0.000 | 0.070 | -0.004 |
| C_H x 2 | 0.220 | -0.224 | 0.655 | -0.635 |
| C_H x 0.5 | 0.078 | -0.002 | 0.068 | -0.008 |
| R_on x 2 | 0.068 | -0.022 | 0.098 | -0.080 |
| R_on x 0.01 | 0.071 | -0.015 | 0.070 | -0.049 |

The row at tt catches C_node doubled; C_H doubled reads 0.22 at tt (under the row) and 0.66 at
ss_cold (the stretch row). A faster model (halved capacitances, R_on near zero) leaves the held
levels as they are, because the transistors settle to ~0.01 LSB in the 100 ns sample phase: no
comparison of held levels can see it. The model's settling is held to its equations by
tests/test_model_sv.py (the closed form of a 0 -> 255 step within 10%, a factor of 2 in tau and
C_H and C_node swapped shown to fail it, and the node's law followed code by code).

## Cost in CI

model_steps at tt and at ss_cold and the fault's rerun at tt: ~337 s of CPU (5.6 core-minutes),
each ~1.1-1.4 minutes wall. The fault had rerun the 256-code model bench, ~385 s of CPU here with
2 processes (~6.4 core-minutes), so CI's sum is about the same as before the step bench (~1
core-minute less), and the fault's run is ~1.3 minutes of wall in place of ~2-4.
