# tdac: 8-bit threshold DAC for SKY130

tdac is hard IP on SKY130 (sky130A, 1.8 V devices) that sets the reference of a receiver's latched
comparator. A trimmed, cascoded PMOS current-steering array drives 10 kOhm of res_high_po: full
scale 1.0 V, 1 LSB = 3.906 mV, VDD 1.62-1.98 V, -40 to 85 C, 5 MHz updates. A MIM sample-and-hold
shows the comparator only settled levels, a test mux reaches an analog pad, and a small piece of
SystemVerilog runs the production test; tools/trim.py picks each die's trim from one tester
reading. The user guide is doc/datasheet.md.

```
 IREF 10uA ──►┌──────────┐ VBP,VBC ┌─────────────────────────┐ IOUT (DAC node)   ┌──────────┐ VHOLD
 TRIM[3:0] ──►│ tdac_ref │────────►│ tdac_array: 255 units   │─────┬───────┬────►│ tdac_sh  │──► comparator
              └──────────┘         │ dump side → VSS         │     │       │     │ TG+dummy │    input gate
 CODE_IN[7:0]┌───────────┐ D[7:0] ┌┴─────────┐ SW/SWB[7:0] │ tdac_load ┌─┴────┐ │ C_H MIM  │
 SAMPLE_IN ─►│ tdac_ctrl │───────►│ tdac_drv │────────────►│  10 kOhm  │ mux  │ └────▲─────┘
 TEST_EN ───►│ (SV logic)│ PHI ───┴──────────┴─────────────┼───────────┤  TG  ├──► ATEST pad
 TCLK,RST_N ►│           │ MUXEN ─────────────────────────────────────►└──────┘
             └───────────┘                                VSS
```

Blocks: spice/ (one hand-written subcircuit a file), rtl/tdac_ctrl.sv, model/tdac_model.sv (the
real-number model), layout/tdac_array.py (the drawn array: 255 unit sources common-centroid, one
cascode and switch pair a bit), benches/, tools/, flow/ (the logic's OpenROAD flow). Design
notes: doc/design_review.rst, doc/failures.md; records: runs/.

## Results

Figures of the CI run of commit 2b79715 (a fresh clone, empty HOME, `CI=true bash .ci/run`, 8 cores,
2026-12-23: 12.0 minutes, 69.9 core-minutes, 120 scaled to the budget's yardstick; runs/ci.md;
signoff's build/signoff/tdac/spec/table.md).
"ext": the drawn array (one cascode and switch pair a bit) from its extraction, the other blocks
as schematics (only the array is drawn); "sch": schematic; "model": the real-number model; "RTL":
the logic in Icarus; "routed": the logic after the OpenROAD flow. Worst of the runs each row asks
for.

| Row (limit) | Figure | Where | View |
|---|---|---|---|
| dnl: DNL, 256 codes, 30 fixed-seed dies a corner, trimmed (<= 0.8 LSB; stretch 0.5) | 0.337 LSB (91 dies: 0.037-0.337) | ss_cold, sample 19 | ext |
| inl: endpoint INL, same dies (<= 1.0 LSB) | 0.226 LSB (0.062-0.226) | ss_cold, sample 28 | ext |
| fs_err: full scale of the held level after trim, 27 C (+/-1.5%) | -0.84% (-0.84 to -0.36%) | ff_hot, 1.62 V | ext |
| fs_drift: the same at -40 C and 85 C (reported) | -3.45% to +2.80% | -40 / 85 C | ext |
| settle: held level at the end of the sample phase (<= 0.5 LSB) | 0.049 LSB | ss_cold | ext |
| settle_hot_lowv: the same at ss, 85 C, 1.62 V (<= 0.5 LSB) | 0.274 LSB (was 0.816) | ss, 85 C | ext |
| C_node, the DAC node with the S/H's feed MiM, codes 0 / 128 / 255 (printed by settle) | 0.43 / 0.48 / 1.03 pF | ss, 85 C | ext |
| droop over 200 ns (<= 0.25 LSB) | 0.026 LSB | ff_hot | ext |
| power at 5 MHz with the reference (<= 470 uW): VDD's current in bench whole, which includes the comparator pair that the bench puts on VHOLD, its tail and bias currents drawn from VDD | 276.9 uW | tt | ext |
| main_typ / main_corners: whole circuit off the endpoint line (<= 0.5 / 1.0 LSB) | 0.071 / 0.162 LSB | tt / ff_hot | ext, logic as transistors |
| model against the transistors, 256 codes, the ramp (<= 0.25 LSB) | 0.0215 LSB | tt | model against ext |
| model_steps: the same on whole's codes (full scale, major carries; <= 0.25 LSB at tt, reported at ss_cold) | 0.070 / 0.081 LSB | tt / ss_cold | model against ext |
| logic bench: failures / checks / reset unknowns (0 / >= 256 / 0) | 0 / 1213 / 0 | | RTL |
| flow: setup / hold slack, router violations (>= 0 / >= 0 ns / 0) | 0.12 / 0.12 ns / 0 | slow and fast, 5% derate | routed |
| array_dnl (tdac_array.toml): the drawn array alone through the drivers, no mismatch (<= 0.8 LSB) | 0.0018 LSB | ff_hot | ext |
| sh_pedestal: pedestal on the DAC node, 0-1 V (<= 0.5 mV) | 0.157 / 0.079 / 0.206 mV; bow 0.218 mV, code 0 -0.002 mV at ff_hot | tt / ss_cold / ff_hot | ext |
| kick: VHOLD moved by a receiver's StrongARM latch at 201 MHz (<= 0.25 LSB) | 1.82 / 1.33 / 2.87 LSB: **unmet** | tt / ss_cold / ff_hot | ext |
| trim_span_low / trim_span_high: g(0) <= 0.82, g(15) >= 1.18, 10 dies | 0.821 / 1.174: **unmet** on 4 of 10 each | tt | ext |
| trim_step: largest trim step, 10 dies (<= 2.5%) | 2.573%: **unmet** on 9 of 10 | tt | ext |
| trim_prediction: tools/trim.py's prediction (<= 0.25%) | 0.089% | tt | ext |
| fs_iref_scan: full scale after trim, IREF 0.85-1.15 x 10 uA (<= 1.5%) | 1.03% | tt | ext |
| headroom_hot_lowv / headroom_tester: bit 7's cascode margin (>= 0.06 V) | 0.086 / 0.200 V | ss, 85 C | sch array |
| sh_ron / sh_leak (<= 5 kOhm / 1 nA) | 4.30 kOhm / 0.106 nA | ss_cold / ff_hot | sch |
| mux_ron / mux_cin / mux_leak (<= 5 kOhm / 20 fF / 1 nA) | 2.78 kOhm / 4.92 fF / 0.101 nA | ss_cold / ss_cold / ff_hot | sch |

The rows marked unmet have three or more recorded attempts each (runs/trim.md, runs/kick.md): a
receiver's latch on VHOLD kicks 3.2-5.6 fC a decision, and 0.25 LSB would need ~3.4 pF on the
held node, which a 10 kOhm node cannot settle in 100 ns, so the datasheet limits a receiver's
kick-back to 0.25 fC a decision. They, CI's core-minutes (at the budget's 120, not under
it with margin; 12.0 minutes of wall time, inside 30), the DC operating point of design-review
finding E and the parts not built yet (the other blocks drawn, the macro, the 10-bit version, open review findings) are on signoff/pending, which
CI prints; tdac.toml ends SIGNOFF OPEN for them, and tdac_array.toml (the drawn array as a block:
DRC, LVS, array_dnl) ends SIGNOFF PASS.

## Commands

The project needs `signoff`, the sign-off command of this machine kind (`signoff help`): it runs
the benches at the specification's corners with fixed-seed mismatch and holds each figure to its
row. Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
that all that failed is on signoff/pending, the project's one list of unmet rows.

    make         # the main job: the whole circuit at typical (logic as kit-cell transistors), its figures
    make test    # pytest, then signoff run on each configuration in signoff/ (what CI runs)
