# Review table

One line for each finding of the design review of the plan (R1-R9) and each case of the second
review, with the run or test that covers it and its result. All figures are from the schematic
(no block is drawn yet) and name the bench; "tt" etc. are the corners of signoff/tdac.limits.toml.
Figures marked (sim) come from `signoff sim` runs made while building (runs/benches.md);
figures marked (CI) come from the signoff run of the commit (spec/table.md, written by
`make test`).

| # | Finding | Run or test | Result |
|---|---|---|---|
| R1 | transmission gates' dead band | bench sh_ron: R_on of tdac_sh at 0-1.05 V in 0.05 V steps, ss_cold (project row sh_ron, <= 5 kOhm); settle steps to and from code 228, where R_on peaks | 3.86 kOhm at 0.90 V (sim); settle 0.17 LSB for 0 -> 228 at ss_cold (sim). Met. |
| R2 | headroom and bias at 1.62 V | sweep prints v_vbp, v_vbc, the MSB unit's source and cascode Vds - Vdsat and its common node over IOUT at code 255, every corner; the ss/85 C/1.62 V crossing is not run yet | tt: source margin 0.18 V, cascode 0.35 V, common node 11 mV over IOUT (bias deck, sim). ss/85 C/1.62 V at trim 8 (untrimmed, V(IOUT) = 1.157 V): cascode -0.044 V; at the trim such a die gets (V(IOUT) = 1.048 V) +0.054 V (sim). Crossings: pending. |
| R3 | every bench replays the trim | sweep, fs, settle, droop, whole and trim replay the tester on their own die in one ngspice session (benches/tdac_bench.py; whole through the logic's test mode) and print trim_code; whole prints v_iout_255 and msb_cas_vsd | done for all benches; whole at ss_cold: see spec/table.md (CI) |
| R4 | trim law and pick | tests/test_trim.py (R/R_tt = 0.85, 1.0, 1.14 pick 15, 8, 3; garbled readings fail); bench trim (every code through tdac_core, project rows trim_*); fs at ss, tt, ff and three supplies | law steps 2.461-2.488%, g(0) = 0.819, g(15) = 1.182, prediction within 0.025% of every code (sim, tt); fs_err -0.59..-0.90% at ss_cold and ff_hot (sim). Met. |
| R5 | droop bench and the dead-PMOS fault | bench droop: VHOLD from PHI fall + 5 ns to + 205 ns while the node steps full scale both ways, ff_hot | 0.017 LSB (sim). The planted fault is not written yet (pending). |
| R6 | C_H window and leakage | C_H = 16 x 16 um cap_mim_m3_1: 0.52 pF tt, 0.59 ss_cold (cap high), 0.46 ff_hot (cap low) (sh_leak's cout_pf); settle at ss_cold, droop at ff_hot; sh_leak <= 1 nA at ff_hot | settle 0.44 LSB at ss_cold, droop 0.017 LSB at ff_hot, leakage 0.11 nA (sim). Met. |
| R7 | CI time | each bench timed once with signoff sim (runs/benches.md); .ci/run prints its wall time | sweep ~2.7 min a die (over its 60 s budget: runs/benches.md); CI total in runs/ci.md |
| R8 | ATEST on the DAC node | no ATEST_EN pin: MUXEN = TEST_EN in rtl/tdac_ctrl.sv; ctrl_smoke checks MUXEN low in normal mode; whole runs with test mode off; mux off capacitance on IN (mux_cin) | ctrl_errors 0 (sim, three corners); track_err 0.22 LSB at tt (sim); 4.9 fF off (sim) |
| R9 | small omissions | output conductance enters the model through bit currents at their operating voltage (model: pending); IREF source with 100 MOhm to VSS, v_iref printed by every bench, fs at 1.62 and 1.98 V; lone-max figures printed as magnitudes | v_iref printed at the run's corner; model pending |

## Second review of the plan

| Case | Finding | Run or test | Result |
|---|---|---|---|
| 1 | no bench checks the 16 trim codes, so a crossed trim bit passes | bench trim drives TRIM through tdac_core at all 16 codes; project rows trim_span_low, trim_span_high, trim_step, trim_prediction | held for the plan; fixed: see R4 (sim) |
| 2 | a 50 kOhm mux is too slow for a 500 kHz TCLK | mux budget set to R_on <= 5 kOhm (project row mux_ron) | held for the plan; fixed: 2.78 kOhm at 0.85 V, ss_cold (sim) |
