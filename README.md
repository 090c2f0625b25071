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
real-number model), layout/tdac_array.py (the drawn array), benches/, tools/, flow/ (the logic's
OpenROAD flow). Design notes: doc/design_review.rst, doc/failures.md; records: runs/.

## Results

Figures of the CI run of commit 1d75cce (a fresh clone, empty HOME, `CI=true bash .ci/run`, 8 cores,
2026-12-22: 21 minutes, 145 core-minutes; the runs of f74718d and b346b9e printed the same tables in
23 and 22.5 minutes, 154 and 149 core-minutes; runs/ci.md; signoff's
build/signoff/tdac/spec/table.md). "ext": the drawn array from its extraction, the other blocks as
schematics; "sch": schematic; "model": the real-number model; "RTL": the logic in Icarus; "routed":
the logic after the OpenROAD flow. Worst of the runs each row asks for.

| Row (limit) | Figure | Where | View |
|---|---|---|---|
| dnl: DNL, 256 codes, 30 fixed-seed dies a corner, trimmed (<= 0.8 LSB; stretch 0.5) | 0.373 LSB (90 dies: 0.052-0.373) | ss_cold, sample 19 | ext |
| inl: endpoint INL, same dies (<= 1.0 LSB) | 0.227 LSB (0.072-0.227) | ss_cold, sample 4 | ext |
| fs_err: full scale of the held level after trim, 27 C (+/-1.5%) | -1.01% (-1.01 to -0.46%) | ff_hot, 1.62 V | ext |
| fs_drift: the same at -40 C and 85 C (reported) | -3.55% to +2.66% | -40 / 85 C | ext |
| settle: held level at the end of the sample phase (<= 0.5 LSB) | 0.361 LSB | ss_cold | ext |
| droop over 200 ns (<= 0.25 LSB) | 0.026 LSB | ff_hot | ext |
| power at 5 MHz with the reference (<= 470 uW) | 290.6 uW | tt | ext |
| main_typ / main_corners: whole circuit off the endpoint line (<= 0.5 / 1.0 LSB) | 0.177 / 0.357 LSB | tt / ff_hot | ext, logic as transistors |
| model against the transistors, 256 codes (<= 0.25 LSB) | 0.103 LSB | tt, code 35 | model against ext |
| logic bench: failures / checks / reset unknowns (0 / >= 256 / 0) | 0 / 1213 / 0 | | RTL |
| flow: setup / hold slack, router violations (>= 0 / >= 0 ns / 0) | 0.12 / 0.12 ns / 0 | slow and fast, 5% derate | routed |
| array_dnl (tdac_array.toml): the drawn array alone through the drivers, no mismatch (<= 0.8 LSB) | 0.0011 LSB | ff_hot | ext |
| trim_span_low / trim_span_high: g(0) <= 0.82, g(15) >= 1.18, 10 dies | 0.822 / 1.172: **unmet** on 3 of 10 each | tt | ext |
| trim_step: largest trim step, 10 dies (<= 2.5%) | 2.573%: **unmet** on 9 of 10 | tt | ext |
| trim_prediction: tools/trim.py's prediction (<= 0.25%) | 0.085% | tt | ext |
| fs_iref_scan: full scale after trim, IREF 0.85-1.15 x 10 uA (<= 1.5%) | 1.18% | tt | ext |
| settle_hot_lowv: settling at ss, 85 C, 1.62 V (<= 0.5 LSB) | 0.816 LSB: **unmet** | ss, 85 C | ext |
| headroom_hot_lowv / headroom_tester: MSB cascode margin (>= 0.06 V) | 0.094 / 0.208 V | ss, 85 C | sch array |
| sh_ron / sh_leak / sh_pedestal (<= 5 kOhm / 1 nA / 0.5 mV) | 3.86 kOhm / 0.106 nA / 0.102 mV | ss_cold / ff_hot / tt | sch |
| mux_ron / mux_cin / mux_leak (<= 5 kOhm / 20 fF / 1 nA) | 2.78 kOhm / 4.92 fF / 0.101 nA | ss_cold / ss_cold / ff_hot | sch |

The rows marked unmet, with three or more recorded attempts each (runs/trim.md, runs/settle.md),
and the open items (CI's core-minutes at their limit of 150, the DC operating point of
design-review finding E) are on signoff/pending, which CI prints; tdac.toml ends SIGNOFF OPEN for
them, and tdac_array.toml (the drawn array as a block: DRC, LVS, array_dnl) ends SIGNOFF PASS.

## Commands

The project needs `signoff`, the sign-off command of this machine kind (`signoff help`): it runs
the benches at the specification's corners with fixed-seed mismatch and holds each figure to its
row. Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
that all that failed is on signoff/pending, the project's one list of unmet rows.

    make         # the main job: the whole circuit at typical (logic as kit-cell transistors), its figures
    make test    # pytest, then signoff run on each configuration in signoff/ (what CI runs)
