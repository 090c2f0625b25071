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
| docs/ | review.md (the design reviews' findings and their runs), failures.md (design failures, cause and fix) |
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
are estimates. Each names its run. "CI" is the signoff run of this commit (build/signoff/tdac,
spec/table.md); "sim" is a `signoff sim` run at the corner named (runs/benches.md).

RESULTS_TABLE

Not built yet, and listed in signoff/pending: the real-number model and its row, the logic's
self-checking bench, reset test and OpenROAD flow, the drawn array, the four planted faults, the
crossings, and the datasheet.
