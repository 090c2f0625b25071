# tdac: 8-bit threshold DAC for SKY130, datasheet

tdac is hard IP on SKY130 (sky130A, 1.8 V devices) that sets the reference of a receiver's
latched slicer comparator. A code on eight pins becomes a held voltage, VHOLD, from 0 to
0.996 V in steps of 3.906 mV (1 LSB = 1.000 V / 256), updated at up to 5 MHz. The comparator's
gate sees only a sample-and-hold capacitor, so no code glitch reaches it. The full scale is
trimmed once per die, on the tester, from one DC reading of an analog test pad.

This page is a user guide for a team that places tdac in a receiver: what to connect, what to
drive it with, what it gives, and how to test and trim it. Every figure names the run that made
it and its view: **sch** is the schematic (all blocks as hand-written SPICE), **ext** is the drawn
array extracted (layout/tdac_array.py through signoff's extraction) with the other blocks as
schematic, **model** is the real-number model (model/tdac_model.sv), **RTL** the logic in Icarus,
**routed** the logic after the OpenROAD flow. The runs are listed in
[Runs behind the figures](#runs-behind-the-figures).

Contents: [what it does](#what-it-does), [pins](#pins), [operating conditions](#operating-conditions),
[symbol](#symbol), [schematic](#schematic-and-block-diagram), [layout](#layout), [plots](#plots),
[timing](#timing), [electrical characteristics](#electrical-characteristics),
[offsets and errors before and after trim](#offsets-and-errors-before-and-after-trim),
[full scale over temperature](#full-scale-over-temperature-and-a-tracking-reference),
[production test and trim](#production-test-and-trim), [rows that do not apply](#rows-that-do-not-apply),
[runs](#runs-behind-the-figures).

## What it does

- **Array.** 255 cascoded PMOS unit current sources (0.39 uA each at trim 8, tt), grouped as
  binary bits of 2^k units, each unit its own device. A PMOS differential switch per unit steers
  its current to the DAC node (IOUT) or dumps it to VSS, so the sources never turn off.
- **Load.** 10 kOhm of res_high_po at IOUT: 255 units give 0.996 V.
- **Reference.** tdac_ref mirrors the 10 uA on IREF into the array's gate voltages VBP (sources)
  and VBC (cascodes). A 4-bit trim on the TRIM pins scales the mirror's gain from 0.82 to 1.18
  times in near-equal ratio steps of about 2.5% (per die under mismatch: [R9]), which takes out
  the load's process spread.
- **Switch drivers.** tdac_drv turns the eight code bits into the complementary switch gates, with a
  low crossing so that at a code change both switches of a unit are on, never both off.
- **Sample-and-hold.** A CMOS transmission gate (lvt devices, half-size dummies switched in
  antiphase) samples IOUT onto C_H, a 15 x 15 um cap_mim_m3_1 (0.46 pF nominal), while SAMPLE_IN
  is high. VHOLD is C_H's top plate: it holds while the DAC node settles to the next code.
- **Test mux.** An lvt transmission gate puts IOUT on the ATEST pad in test mode only.
- **Test logic.** tdac_ctrl (SystemVerilog, mapped to sky130_fd_sc_hd) passes CODE_IN and
  SAMPLE_IN through in normal mode; in test mode it holds the sample switch closed, turns the mux
  on and steps every code on TCLK.

## Pins

| Pin | Direction | Range | Driven by / loads |
|---|---|---|---|
| VDD | supply | 1.62-1.98 V | one supply for analog and logic |
| VSS | ground | 0 V | substrate at VSS |
| IREF | current in | 10 uA into the pin; the pin sits at 0.60-0.70 V (0.645 V tt; 0.599 V ff_hot; 0.699 V ss_cold; [R4], ext) | the platform's bias current source, which must keep its 10 uA up to that voltage (the architecture and budgets page, "Pins of tdac": V(IREF) <= VDD - 0.3 V). Inside: an NMOS input diode (nfet_01v8 units, cascoded). Benches: ideal 10 uA with 100 MOhm to VSS |
| TRIM[3:0] | CMOS in, static | 0 / VDD | the trim register or fuses of the platform; loads one minimum inverter and switch gates in tdac_ref. Trim code k = TRIM[3:0], default 8 |
| CODE_IN[7:0] | CMOS in | 0 / VDD | the receiver's threshold logic; one sky130_fd_sc_hd cell input each. Changes no sooner than 5 ns after SAMPLE_IN falls |
| SAMPLE_IN | CMOS in | 0 / VDD | high: sample phase (the last 100 ns of each 200 ns update) |
| TEST_EN | CMOS in | 0 / VDD | 1: production test mode; hold at 0 in normal use |
| TCLK | CMOS in | 0 / VDD, <= 500 kHz | tester clock; steps the code in test mode only |
| RST_N | CMOS in | 0 / VDD | active low, asynchronous clear of the test counter; release with TCLK low |
| VHOLD | analog out | 0 to 1.03 V (code 0 to 255 over temperature after trim) | drives a gate only: the comparator's input device. No DC load; everything on the node (switch, dummies, gate) must leak <= 1 nA in all. Benches load it with an NMOS pair (4/0.5 um, 20 uA tail) |
| ATEST | analog out (pad) | 0 to 1.03 V, read as DC | the DAC node through the mux, in test mode only; off (high impedance) in normal mode. Benches load it with 2 pF pad, 10 pF cable and a 100 MOhm tester |

All CMOS inputs are driven in the benches through 1 kOhm with 0.5 ns edges.

## Operating conditions

From the specification ("The IP") and the architecture and budgets page ("Pins of tdac"):

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| IREF (into the pin) | | 10 | | uA |
| Update rate | | | 5 | MHz (200 ns an update) |
| TCLK (test mode) | | | 500 | kHz |
| Load on VHOLD | a transistor gate (the comparator's input pair), <= 1 nA leakage with the switch | | | |
| Load on ATEST | pad 2 pF + cable 10 pF + tester 100 MOhm | | | |

Default conditions of every figure unless its row says otherwise: tt process, VDD 1.80 V, 27 C,
IREF 10 uA, the die trimmed as the tester trims it (trim 8 reading, code from tools/trim.py),
5 MHz updates, VHOLD on the comparator pair, ATEST on pad, cable and tester. The corners are
ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low).

## Symbol

```
                      VDD
                       │
               ┌───────┴───────┐
 IREF ────────►│               │
 TRIM[3:0] ───►│               ├────► VHOLD  (to the comparator's input gate)
 CODE_IN[7:0] ►│     tdac      │
 SAMPLE_IN ───►│               │
 TEST_EN ─────►│               ├────► ATEST  (analog test pad)
 TCLK ────────►│               │
 RST_N ───────►│               │
               └───────┬───────┘
                       │
                      VSS
```

## Schematic and block diagram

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

The schematic is the set of hand-written SPICE blocks, one a file, with the reasons for each size
beside the devices: spice/tdac_ref.sp, tdac_array.sp, tdac_drv.sp, tdac_load.sp, tdac_sh.sp,
tdac_mux.sp, wired by spice/tdac_core.sp; the logic is rtl/tdac_ctrl.sv.

| Block | Devices (main sizes) | Job |
|---|---|---|
| tdac_ref | NMOS input diode and legs of nfet_01v8 2/16 units with nfet_01v8_lvt 8/4 cascodes; a cascoded PMOS diode of array units; a cascode replica (three lvt 2/1 diodes under 290 um of res_high_po) | IREF to VBP and VBC; gain law g(k)/g(8) = (74 + k)/(90 - k) |
| tdac_array | per unit: pfet_01v8 4/12 source, pfet_01v8_lvt 2/1 cascode, two pfet_01v8_lvt 0.42/0.35 switches | 255 units, bit k = 2^k units |
| tdac_drv | per bit: inverter chain with a strong-NMOS, weak-PMOS output stage | switch gates SWk, SWBk |
| tdac_load | res_high_po 1.41 um wide, two 20.5 um segments | 10 kOhm at IOUT |
| tdac_sh | lvt transmission gate, half-size dummies, local phase inverters, cap_mim_m3_1 15 x 15 um | VHOLD |
| tdac_mux | lvt transmission gate (nfet 2 x 2/0.25, pfet 2 x 5/0.35) | IOUT to ATEST in test mode |
| tdac_ctrl | sky130_fd_sc_hd cells | normal and test mode |

## Layout

![layout](img/layout.png)

The drawn array (layout/tdac_array.py, `make layout`): 16 x 16 unit positions common-centroid
about the array's centre in both axes (255 units and one spare), in a ring of dummy units,
107.8 x 311.8 um, turned 90 degrees in the picture. doc/tdac_array.png is the same array upright
in the kit's layer colours. The reference, drivers, load, sample-and-hold, mux and logic are not
drawn yet: their wiring to the array is estimated in spice/tdac_core.sp.

## Plots

Each plot is made by doc/plots.py from a run folder under build/plots/ (`make plots`); its title
names the folder and the view, and doc/plots.md lists the runs.

**DNL and INL against code, worst die** ([CI]: the worst DNL of the 91 dies, ss_cold sample 19;
ext). DNL 0.373 LSB at the major carry 127 -> 128; that die's endpoint INL 0.208 LSB.

![dnl_inl](img/dnl_inl.png)

**Held level through a full-scale step** (settle, ss_cold, trim 3; ext, [R2]). Left: VHOLD over five
updates (codes 0, 255, 0, 228, 0; grey: sample phases). Right: the last 60 ns of the 0 -> 255
sample phase against the level held at its end; the bench's figure is 0.361 LSB against the
operating point.

![settle](img/settle.png)

**Droop** (droop, ff_hot, trim 14; ext, [R3]). VHOLD while held, from 5 ns after SAMPLE falls, with
the DAC node stepping full scale 5 ns after SAMPLE falls, in both directions: a kick of 0.026 LSB
as the node steps, then a slope of about 0.01 LSB in 200 ns.

![droop](img/droop.png)

**Full scale against temperature** (fs, tt, trim 8 picked at 27 C; ext, [R1]), at three supplies.

![fs_temp](img/fs_temp.png)

## Timing

Normal mode (TEST_EN = 0), one 200 ns update at 5 MHz:

```
 SAMPLE_IN  ‾‾‾‾‾‾‾‾\_______________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____
 CODE_IN    ========X=====X==== code n ========================================X====
                    |<5ns>|
 DAC node   ..............\___/‾‾‾ settles (100 ns) ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
 VHOLD      == code n-1, held =====================/‾‾ tracks the node ‾‾‾‾‾‾‾‾‾‾‾‾\ code n, held
            |<----------- hold phase, 100 ns ----->|<------- sample phase, 100 ns ----->|
```

- SAMPLE_IN falls at the start of the update: the switch opens and VHOLD holds the last code.
- CODE_IN changes no sooner than 5 ns later; the DAC node settles while SAMPLE_IN is low, 100 ns.
- SAMPLE_IN is high for the last 100 ns: C_H tracks the settled node. At the end of the sample
  phase VHOLD is within 0.5 LSB of its final value at ss_cold (0.36 LSB, [R2], ext).
- The comparator should decide during the next hold phase: VHOLD then moves by less than
  0.03 LSB over 200 ns ([R3], ext). The benches read the held level 95 ns into the hold.
- Logic delays (ctrl_smoke, [R7], the logic as kit-cell transistors, from the pin behind its
  1 kOhm to the output, at half supply): CODE_IN to D 0.15-0.34 ns,
  SAMPLE_IN to PHI 0.22-0.46 ns, TEST_EN to MUXEN 0.12-0.27 ns (ff_hot to ss_cold), so the
  pins' timing reaches the analog blocks unchanged to within half a nanosecond.

Test mode (TEST_EN = 1): PHI = 1 (switch closed), MUXEN = 1 (ATEST on), and the code is a counter
that RST_N clears and that steps on each rising TCLK edge (0, 1, ..., 255, then 0 again);
TCLK to D 0.38-0.90 ns ([R7]). At <= 500 kHz each code stands at least 1 us, enough for the pad's
12 pF behind the DAC node and the mux (R_on <= 2.8 kOhm, [R4]) to settle: the whole bench reads
ATEST after 2.5 us. With TEST_EN = 0 the counter holds.

## Electrical characteristics

Over the corners and fixed-seed mismatch where the row asks for it, after trim unless said.
"min / typ / max" are over the runs named; typ is tt. Limits are the specification's binding rows
(the locked rows of signoff/tdac.limits.toml) and the project's own rows (signoff/tdac.toml).

### Specification rows

[CI] is the CI run of commit 1d75cce (runs/ci.md): every row at the corners and on the mismatch
dies it names, as signoff's table printed them. The circuits of that commit are those of this page.

| Row | Conditions | Min | Typ | Max | Limit | View, run |
|---|---|---|---|---|---|---|
| DNL (dnl) | static sweep, 256 codes, 30 fixed-seed dies at each corner and the nominal die, trimmed | 0.052 | | 0.373 (ss_cold, sample 19) | <= 0.8 LSB | ext, [CI] |
| DNL, stretch (dnl_stretch) | same runs | | | 0.373 | <= 0.5 LSB | ext, [CI] |
| INL, endpoint (inl) | same runs | 0.072 | | 0.227 (ss_cold, sample 4) | <= 1.0 LSB | ext, [CI] |
| DNL and INL of the model's equations, 1,000 dies a corner (no row) | unit spread from 12 block dies a corner | DNL mean 0.142 (ff_hot) | DNL 0.157, INL 0.135 (tt) | DNL 0.658, INL 0.358 (ss_cold) | | model, runs/model_mc.md |
| Full-scale error of the held level after trim (fs_err) | 27 C; tt, ss, ff at 1.62, 1.80, 1.98 V | -1.009 (ff, 1.62 V) | -0.48 | -0.456 | +/-1.5% | ext, [CI] |
| Full-scale drift (fs_drift, reported) | -40 C and 85 C, trim picked at 27 C | -3.55 (ff, -40 C) | -3.15 / +2.66 | +2.66 (tt, 85 C) | reported | ext, [CI] |
| Settling at the end of the sample phase (settle) | 0 -> 255, 255 -> 0, to and from 228; ss_cold | | | 0.361 | <= 0.5 LSB | ext, [CI] |
| Hold droop over 200 ns (droop) | node steps full scale both ways; ff_hot | | | 0.026 | <= 0.25 LSB | ext, [CI] |
| Power at 5 MHz, reference branch included (power) | tt | | 290.6 | | <= 470 uW | ext, [CI] |
| Power at the other corners (no row) | ss_cold / ff_hot | 238.1 | | 358.7 | | ext, [R5] |
| Held level off the endpoint line, whole circuit (main_typ) | full-scale, major-carry and 1-LSB steps; tt | | 0.177 | | <= 0.5 LSB | ext, [CI] |
| Same, every corner (main_corners) | tt, ss_cold, ff_hot | 0.177 | | 0.357 (ff_hot) | <= 1.0 LSB | ext, [CI] |
| Model against transistors (model) | held level, every code, tt | | | 0.103 (code 35) | <= 0.25 LSB | model against ext, [CI] |
| Logic bench: failed checks (logic_failures) | self-checking bench around the model | | 0 | | 0 | RTL, [CI] |
| Logic bench: checks made (logic_checks) | every code stepped, wrap, reset, stray TCLK | | 1213 | | >= 256 | RTL, [CI] |
| Reset test: outputs unknown after reset (logic_reset) | Icarus, each output alone | | 0 | | 0 | RTL, [CI] |
| Setup slack of the routed logic (flow_setup) | slow (ss, -40 C, 1.60 V) and fast Liberty corners, 5% derate, 20 ns clock | 0.12 | | | >= 0 ns | routed, [CI] |
| Hold slack of the routed logic (flow_hold) | same | 0.12 | | | >= 0 ns | routed, [CI] |
| Violations left by the router (flow_route) | one routed layout | | 0 | | 0 | routed, [CI] |
| DNL of the drawn array alone (array_dnl, tdac_array.toml) | through tdac_drv, no mismatch; tt, ss_cold, ff_hot | 0.0004 | | 0.0011 (ff_hot) | <= 0.8 LSB | ext, [CI] |

### The project's rows

| Row | Conditions | Min | Typ | Max | Limit | View, run |
|---|---|---|---|---|---|---|
| Trim gain g(0) (trim_span_low) | 10 fixed-seed dies, tt | 0.8134 | | 0.8220, **unmet** on 3 of 10 (listed) | <= 0.82 | ext, [R9] |
| Trim gain g(15) (trim_span_high) | same | 1.1723, **unmet** on 3 of 10 (listed) | | 1.1867 | >= 1.18 | ext, [R9] |
| Largest trim step (trim_step) | same | 2.484 | | 2.573, **unmet** on 9 of 10 (listed) | <= 2.5% | ext, [R9] |
| trim.py's prediction of each trim level (trim_prediction) | same | 0.032 | | 0.085 | <= 0.25% | ext, [R9] |
| Full scale after trim, IREF 0.85-1.15 x 10 uA (fs_iref_scan) | 63 points, 27 C, 1.80 V, tt | -1.180 (IREF x 0.858, trim 14) | | +0.832 | abs <= 1.5% | ext, [R8] |
| ATEST-to-held offset, fresh against tools/atest_offset.toml (atest_offset_record) | tt, trim 8 | | 0.04 | | <= 50 uV | ext, [R4] |
| MSB cascode Vsd - Vdsat, trimmed (headroom_hot_lowv) | ss, 85 C, 1.62 V, load high | | | 0.094 | >= 0.06 V | sch array, [R4] |
| Same at the tester's reading (headroom_tester) | 27 C, 1.80 V, trim 8, ss, load high | | | 0.208 | >= 0.06 V | sch array, [R4] |
| Settling at the hot crossing (settle_hot_lowv) | ss, 85 C, 1.62 V, load high | | | 0.816, **unmet** (listed in signoff/pending) | <= 0.5 LSB | ext, [R2], [CI] |
| S/H R_on, 0-1.05 V (sh_ron) | ss_cold | | | 3.86 (at 0.90 V) | <= 5 kOhm | sch, [R4] |
| S/H leakage into VHOLD, 1 V across (sh_leak) | ff_hot | | | 0.106 | <= 1 nA | sch, [R4] |
| S/H pedestal, 0-1 V (sh_pedestal) | tt, the block alone | | 0.102 | | <= 0.5 mV | sch, [R4] |
| Mux R_on, 0-1.05 V (mux_ron) | ss_cold (tt 0.85, ff_hot 0.49) | 0.49 | 0.85 | 2.78 | <= 5 kOhm | sch, [R4] |
| Mux off capacitance on IOUT (mux_cin) | three corners | 4.18 | 4.56 | 4.92 | <= 20 fF | sch, [R4] |
| Mux off leakage, 1 V across (mux_leak) | ff_hot | | | 0.101 | <= 1 nA | sch, [R4] |
| Logic as transistors: output bits off their level (ctrl_smoke) | normal and test mode, three corners | | 0 | | 0 | sch, [R7] |
| Sweep against operating points (sweep_static) | codes 0, 127, 128, 255, tt | | 0.77 | | <= 195 uV | ext, [CI] |

Also measured, no row: full scale over supply at 27 C, 1.62 to 1.98 V: +0.088% (tt), +0.121% (ss),
+0.082% (ff) of the held level ([R4], ext). The architecture's budget for it is 0.1%: at ss the
held level misses it by 0.02%, where the bias deck (the reference and the array's operating point
alone, schematic) gave 0.055% on the first cut; the difference, the S/H and the held level's
dependence on supply, is not traced here.

## Offsets and errors before and after trim

The trim scales the reference's gain, so it moves every level in proportion to the code: it
corrects full-scale (gain) error, and leaves the code-0 level, DNL and endpoint INL as they are.

| Error | Before trim | After trim | View, run |
|---|---|---|---|
| Full-scale error of the held level, 27 C, 1.80 V | ATEST at code 255, trim 8: 0.8537 V (ff_hot's process and load), 0.9923 V (tt), 1.1199 V (ss_cold's); less the 1.04 mV ATEST-to-held offset that is -14.3%, -0.48%, +12.3% | -0.95% (ff, trim 14), -0.48% (tt, trim 8), -0.63% (ss, trim 3); -1.01 to -0.46% over supply | ext, [R4] |
| Full-scale error across the load's spread (IREF 0.85-1.15 x 10 uA standing in for it), 27 C, 1.80 V | about -15% to +15% (full scale follows IREF) | -1.18% to +0.83% | ext, [R8] |
| Full-scale error at -40 C and 85 C | (the same gain error plus the drift below) | -3.55 to -3.15% at -40 C, +2.20 to +2.66% at 85 C | ext, [R1], [R4] |
| Code-0 level (zero offset) of the held level | -0.33 to -0.41 mV (tt), -0.53 to -0.59 mV (ss_cold), -0.59 to -0.69 mV (ff_hot): -0.09 to -0.18 LSB | the same: the trim does not move it | ext, [R5]: VHOLD in whole.txt at the bench's own read times (95 ns into each hold) at the five code-0 updates before the last; no bench prints it as a figure yet |
| ATEST-to-held offset at code 255 (ATEST DC minus VHOLD 95 ns into the hold) | 1.041 mV (tt, trim 8); it is the typical die's, a design figure | tools/trim.py subtracts the same 1.041 mV on every die (tools/atest_offset.toml); what a die differs from it by is in the fs_err figures above | ext, [R4] |
| S/H pedestal (the block alone) | 0.102 mV worst over 0-1 V | not trimmed; in the held levels above | sch, [R4] |
| DNL, endpoint INL | | not trimmed; every sweep measures a trimmed die (above) | sch |
| Held level off the endpoint line (whole) | | 0.177-0.357 LSB; the line takes out gain and zero offset | ext, [R5] |

The code-0 held levels from the whole bench (-0.3 to -0.7 mV) are larger than the S/H deck's
pedestal (0.10 mV at tt). They are read with the drivers, the logic and the comparator pair in
place and the DAC node stepping 5 ns after the switch opens; the difference is not traced here.

## Full scale over temperature, and a tracking reference

The held level at code 255 is, to first order,

    V_FS = 255 * I_unit * R_L = 255 * a * g(k) * IREF * R_L

with a the mirror's ratio and g(k) the trim's gain. With IREF a fixed 10 uA, V_FS follows R_L:
the trim at 27 C takes out R_L's process spread, and what is left over temperature is R_L's
temperature coefficient (res_high_po) and the mirror's drift. Measured at tt with the 27 C trim
([R1], ext): -3.15% at -40 C and +2.66% at 85 C, about +0.046%/K, the same at every supply to
within 0.1%; at ss_cold's and ff_hot's process and load -3.34 to -3.55% at -40 C and +2.20 to
+2.37% at 85 C ([R4]). The plot is [fs_temp.png](img/fs_temp.png).

A reference current made as a bandgap voltage over a resistor of the same res_high_po,

    IREF = V_BG / R_ref   gives   V_FS = 255 * a * g(k) * V_BG * (R_L / R_ref),

so R_L's sheet-resistance spread and its temperature coefficient cancel in the ratio R_L / R_ref
to first order. What remains is V_BG's own drift, the mismatch of R_L against R_ref (area and
layout; matched if drawn side by side), the two resistors' difference in end and contact
resistance and their second-order coefficients, and the mirror's drift. The trim would then only
need to cover mismatch and the mirror, and the drift of several percent over -40..85 C would
shrink to the bandgap's and the mirror's share. **This is not built**: tdac takes its 10 uA from
the platform's bias, and such a reference is a change to that bias (or a new block), with its own
start-up and stability rows.

## Production test and trim

The tester trims each die once, at 27 C and VDD = 1.80 V, with IREF at its 10 uA:

1. Set TRIM[3:0] = 8 (1000b), TEST_EN = 0, TCLK low; pulse RST_N low, then high.
2. TEST_EN = 1: the sample switch closes, the mux puts the DAC node on ATEST, the code is 0.
3. Give 255 TCLK rising edges (<= 500 kHz): the code is 255.
4. Wait at least 2.5 us for the pad, then read ATEST as DC: V8.
5. `python3 tools/trim.py V8` prints the trim code k (0..15). It predicts the held level at each
   code as V(k) = V8 * g(k)/g(8) - 1.041 mV, with g(k)/g(8) = (74 + k)/(90 - k), and picks the k
   nearest 255/256 V. A reading that is not a positive number, or that no code brings within half
   a step of the target (a die outside the trim range: reject it), exits 2 with the reason.
6. Program TRIM[3:0] = k in the platform's trim register or fuses; TEST_EN = 0 for normal use.

For a linearity screen, step through all 256 codes in test mode and read ATEST at each. The
100 MOhm tester against the ~11-13 kOhm of the load and the mux lowers a reading by ~0.1 mV at
full scale (0.03 LSB); the trim's offset was measured with that load in place.

Every bench in this project replays this procedure on its own simulated die before it measures:
the reading at trim 8, the pick by tools/trim.py, then the run's corner (benches/tdac_bench.py).
So every "after trim" figure above is a die trimmed as the tester trims it.

## Rows that do not apply

The specification asks for each feedback amplifier's stability and each self-biased block's
start-up. tdac has neither: no amplifier closes a loop (the reference is a chain of current
mirrors and a replica diode, the sample-and-hold a passive switch and capacitor), and no block
biases itself: all bias comes from IREF through mirrors, so with IREF at 0 every current is 0 and
with IREF at 10 uA there is one operating point. A change that adds either needs its row first.

## Runs behind the figures

Made on 2026-12-22 on the files of commit 5b1399f (the circuits of this page), `signoff sim`,
two ngspice runs at a time, no mismatch unless said. "ext": tdac_array from its extraction, the
other blocks schematic; "sch": schematic.

| Run | Command (`signoff sim signoff/tdac.toml ...`) | Folder | What it gave |
|---|---|---|---|
| [R1] | `fs --corner tt --samples 0 --at temp=-40,-10,27,55,85 -j 2` | build/plots/fs_temp | fs_err_pct at five temperatures and three supplies, trim 8 (ext) |
| [R2] | `settle --corner ss_cold --samples 0` | build/plots/settle | err_lsb 0.361 at ss_cold, 0.816 at ss_cold moved to 85 C, trim 3 (ext) |
| [R3] | `droop --corner ff_hot --samples 0` | build/plots/droop | droop_lsb 0.026 (up 0.026, down 0.019), trim 14 (ext) |
| [R4] | `sh_ron sh_leak sh_pedestal mux_ron bias headroom atest_offset fs --samples 0 -j 2` | build/plots/rows | the rows' corners: fs at three corners, three supplies and -40/85 C; S/H, mux, headroom, ATEST offset (bias failed: see below) |
| [R5] | `whole --samples 0 -j 2` | build/plots/whole | track_err_lsb, power_uw at tt, ss_cold, ff_hot (logic as kit-cell transistors, ext) |
| [R6] | `sweep --corner ss_cold --samples 4 -j 2` | build/plots/sweep | four fixed-seed dies and the nominal die at ss_cold (sch array) |
| [R7] | `ctrl_smoke --samples 0 -j 2` | build/plots/ctrl_smoke | errors 0 and the logic's delays at three corners |
| [R8] | `fs_scan --samples 0 -j 2` | build/plots/fs_scan | 63 IREF points in three parts: fs_err -1.180 to +0.832%, worst abs 1.180% at IREF x 0.858, trim 14 (ext) |
| [CI] | `CI=true bash .ci/run` in a fresh clone of commit 1d75cce, empty HOME, 8 cores (runs/ci.md) | build/signoff/tdac, build/signoff/tdac_array in that clone | every row of both configurations at its corners and mismatch dies (ext where the array is listed) |
| [R9] | `trim -j 2` | build/plots/trim | 10 fixed-seed dies at tt (the rows' samples): g(0) 0.8134-0.8220, g(15) 1.1723-1.1867, largest step 2.484-2.573%, prediction 0.032-0.085% (ext) |

The bias deck (benches/bias.sp, no row) did not run in [R4]: it reads device names inside the
array (@m.xarr...), which the extracted array does not have; it runs in
crossings/tdac_crossings.toml, where the array is its schematic.
