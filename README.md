# tdac: 8-bit threshold DAC for SKY130

tdac is hard IP on SKY130 (sky130A, 1.8 V devices) that sets the reference of a receiver's latched
slicer comparator. A trimmed, cascoded PMOS current-steering array drives 10 kOhm of res_high_po:
full scale 1.0 V, 1 LSB = 3.906 mV, VDD 1.62-1.98 V, -40 to 85 C. A MIM sample-and-hold shows the
comparator only settled levels. A test mux reaches an analog pad, and a small piece of logic runs
the production test. The specification's rows and corners are in signoff/tdac.limits.toml.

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

Each 200 ns update: SAMPLE falls (the hold capacitor holds), the code changes 5 ns later, the DAC
node settles for 100 ns, then the switch samples for 100 ns. The techniques that set the design
apart are in this first circuit. The comparator only ever sees C_H, so switch glitches never
reach it. And every bench replays the tester's trim on its own simulated die before it judges a
figure: it reads ATEST at code 255 (27 C, 1.80 V, trim 8), has tools/trim.py pick the code, then
measures at its corner, in one ngspice session (benches/tdac_bench.py).

## Files

| Path | What |
|---|---|
| spice/tdac_ref.sp, tdac_array.sp, tdac_drv.sp, tdac_load.sp, tdac_sh.sp, tdac_mux.sp | the blocks, hand-written SPICE, one a file, sizes argued beside the devices |
| spice/tdac_core.sp | the wiring, with estimated wire loads (schematic only) |
| rtl/tdac_ctrl.sv, rtl/synth.tcl, rtl/spice_ports.py | the test logic; `make logic` maps it to sky130_fd_sc_hd and writes build/logic/tdac_ctrl.spice (generated, not committed) |
| tools/trim.py | the production trim pick (ratio law, R4) |
| tools/measure.py | the benches' figures (DNL/INL, held levels, droop, tracking, power) |
| benches/ | ngspice benches: Python command benches that hold one session a die, and plain decks |
| signoff/ | tdac.limits.toml (the locked specification rows), tdac.toml (this project's configuration), pending |
| tests/ | pytest tests of tools/ |
| doc/ | design_review.rst (the review table: each finding, its run and result), failures.md (design failures, cause and fix) |
| runs/ | bench times and CI's total |

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine kind (`signoff help`).
It runs the benches at the specification's corners with fixed-seed mismatch and holds each figure
to its row. Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed is on signoff/pending, the project's one list of unmet rows and
parts not built yet. This first cut ends OPEN.

    make         # the main job: the whole circuit at typical (logic as kit-cell transistors), its figures
    make test    # pytest, then signoff run on each configuration in signoff/ (what CI runs)

`make bench B=settle C=ss_cold` runs one bench at one corner while designing.

## Results

Every figure below comes from the schematic: no block is drawn yet, and tdac_core's wire loads
are estimates. Each names its run. "CI" is the signoff run of commit 69c922b in a fresh clone
(runs/ci.md; build/signoff/tdac/spec/table.md); "sim" is a `signoff sim` run at the corner named (runs/benches.md).

| Row (limit) | Figure | Corner | Run |
|---|---|---|---|
| main_typ: held level off the endpoint line (<= 0.5 LSB) | 0.22 LSB | tt | whole, CI |
| main_corners (<= 1.0 LSB) | 0.29 / 0.28 LSB | ss_cold / ff_hot | whole, CI (ss_cold) and sim (ff_hot) |
| power at 5 MHz with the reference (<= 470 uW) | 282 uW | tt | whole, CI |
| DNL, 30 fixed-seed dies a corner (<= 0.8 LSB; stretch 0.5) | 0.31 LSB worst of 90 (0.05-0.31) | ss_cold, sample 6 | sweep, CI |
| INL, endpoint, same dies (<= 1.0 LSB) | 0.24 LSB worst of 90 (0.07-0.24) | ss_cold, sample 6 | sweep, CI |
| full-scale error of the held level after trim, 27 C (+/-1.5%) | -0.43..-0.53% / -0.59..-0.72% / -0.83..-0.90% over 1.62-1.98 V | tt / ss_cold / ff_hot | fs, sim; CI worst -0.90% |
| full-scale drift at -40 / 85 C with the 27 C trim (reported) | -3.2% / +2.7% (tt) | tt | fs, sim |
| settling at the end of the sample phase (<= 0.5 LSB) | 0.44 LSB (0 -> 255) | ss_cold | settle, CI (array not yet extracted) |
| hold droop over 200 ns (<= 0.25 LSB) | 0.017 LSB | ff_hot | droop, CI |
| model against transistors (<= 0.25 LSB) | not built | | pending |
| trim span g(0) <= 0.82, g(15) >= 1.18; steps <= 2.5% | 0.819, 1.182; largest 2.488% | tt | trim, CI (project rows) |
| trim.py's prediction of each trim level | within 0.025% | tt | trim, CI (project row, <= 0.25%) |
| S/H R_on over 0-1.05 V (<= 5 kOhm) | 3.86 kOhm at 0.90 V | ss_cold | sh_ron, sim |
| S/H leakage into VHOLD (<= 1 nA); pedestal (<= 0.5 mV) | 0.11 nA; 0.16 mV | ff_hot; tt | sh_leak, sh_pedestal, sim |
| test mux R_on (<= 5 kOhm); off capacitance (<= 20 fF) | 2.78 kOhm; 4.9 fF | ss_cold | mux_ron, sim |
| supply sensitivity of full scale, 1.62-1.98 V (budget 0.1%) | 0.046% / 0.055% | tt / ss_cold | bias deck (code 255, trim 8), sim |

The CI run of this commit prints every row with its figure and status (signoff's spec/table.md).

Not built yet, and listed in signoff/pending: the real-number model and its row, the logic's
self-checking bench, reset test and OpenROAD flow, the drawn array, three of the four planted
faults (the fourth, the dead PMOS half of the sample switch, is in and caught by droop), the
crossings, and the datasheet.
