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
[the behavioural model](#the-behavioural-model), [runs](#runs-behind-the-figures).

## What it does

- **Array.** 255 PMOS unit current sources (0.39 uA each at trim 8, tt), grouped as binary bits
  of 2^k units, each unit its own device, common-centroid. Each bit has one cascode and one PMOS
  differential switch pair, sized for its current, which steers the bit to the DAC node (IOUT) or
  dumps it to VSS, so the sources never turn off. Only an on bit's cascode and switch ride on
  IOUT, so the node carries 0.05-0.11 pF of the array at code 0 and up to ~0.5 pF at full scale.
- **Load.** 10 kOhm of res_high_po at IOUT: 255 units give 0.996 V.
- **Reference.** tdac_ref mirrors the 10 uA on IREF into the array's gate voltages VBP (sources)
  and VBC (cascodes). A 4-bit trim on the TRIM pins scales the mirror's gain from 0.82 to 1.18
  times in near-equal ratio steps of about 2.5% (per die under mismatch: [CI]), which takes out
  the load's process spread.
- **Switch drivers.** tdac_drv turns the eight code bits into the complementary switch gates, with a
  low crossing so that at a code change both switches of a unit are on, never both off.
- **Sample-and-hold.** A CMOS transmission gate (lvt devices, half-size dummies switched in
  antiphase) samples IOUT onto C_H, a 12.5 x 12.5 um cap_mim_m3_1 (0.32 pF nominal), while
  SAMPLE_IN is high. The gate's input side is an equal MiM fed from IOUT through 1 kOhm, so the
  gate always opens between two equal capacitors and its channel charge splits evenly whatever
  the DAC node's capacitance is. VHOLD is C_H's top plate: it holds while the DAC node settles to
  the next code.
- **Test mux.** An lvt transmission gate puts IOUT on the ATEST pad in test mode only.
- **Test logic.** tdac_ctrl (SystemVerilog, mapped to sky130_fd_sc_hd) passes CODE_IN and
  SAMPLE_IN through in normal mode; in test mode it holds the sample switch closed, turns the mux
  on and steps every code on TCLK.

## Pins

| Pin | Direction | Range | Driven by / loads |
|---|---|---|---|
| VDD | supply | 1.62-1.98 V | one supply for analog and logic |
| VSS | ground | 0 V | substrate at VSS |
| IREF | current in | 10 uA into the pin; the pin sits at 0.60-0.70 V (0.645 V tt; 0.599 V ff_hot; 0.699 V ss_cold; [CI], ext) | the platform's bias current source, which must keep its 10 uA up to that voltage (the architecture and budgets page, "Pins of tdac": V(IREF) <= VDD - 0.3 V). Inside: an NMOS input diode (nfet_01v8 units, cascoded). Benches: ideal 10 uA with 100 MOhm to VSS |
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
| tdac_array | per unit: pfet_01v8 4/12 source; per bit: pfet_01v8_lvt cascode of 2^k fingers 2/1, output switch 0.21 um a unit (0.35 long), dump switch 1/36 of 0.42 um a unit (0.42 um minimum) | 255 units, bit k = 2^k units |
| tdac_drv | per bit: inverter chain with a strong-NMOS, weak-PMOS output stage | switch gates SWk, SWBk |
| tdac_load | res_high_po 1.41 um wide, two 20.5 um segments | 10 kOhm at IOUT |
| tdac_sh | lvt transmission gate (nfet 2 x 2/0.25, pfet 2 x 4/0.35), half-size dummies, local phase inverters, C_H and C_M cap_mim_m3_1 12.5 x 12.5 um, 1 kOhm res_high_po | VHOLD |
| tdac_mux | lvt transmission gate (nfet 2 x 2/0.25, pfet 2 x 5/0.35) | IOUT to ATEST in test mode |
| tdac_ctrl | sky130_fd_sc_hd cells | normal and test mode |

## Layout

![layout](img/layout.png)

The drawn array (layout/tdac_array.py, `make layout`): 16 x 16 unit sources common-centroid
about the array's centre in both axes (255 units and one spare), in a ring of dummy units, and
under them eight bit cells (each bit's cascode fingers and switch pair on a short IOUT bus),
103.5 x 277.6 um, turned 90 degrees in the picture. doc/tdac_array.png is the same array upright
in the kit's layer colours. The reference, drivers, load, sample-and-hold, mux and logic are not
drawn yet: their wiring to the array is estimated in spice/tdac_core.sp.

## Plots

Each plot is made by doc/plots.py from a run folder under build/plots/ (`make plots`); its title
names the folder and the view, and doc/plots.md lists the runs.

**DNL and INL against code, worst die** ([CI0]: the worst DNL of the 91 dies, ss_cold sample 19;
ext). DNL 0.337 LSB at the major carry 127 -> 128; that die's endpoint INL 0.209 LSB.

![dnl_inl](img/dnl_inl.png)

**Held level through a full-scale step** (settle, ss_cold, trim 3; ext, [CI0]). Left: VHOLD over five
updates (codes 0, 255, 0, 228, 0; grey: sample phases). Right: the last 60 ns of the 0 -> 255
sample phase against the level held at its end; the bench's figure is 0.004 LSB for that step
against the operating point (0.049 LSB worst, 0 -> 228).

![settle](img/settle.png)

**Droop** (droop, ff_hot, trim 14; ext, [CI0]). VHOLD while held, from 5 ns after SAMPLE falls, with
the DAC node stepping full scale 5 ns after SAMPLE falls, in both directions: a kick of 0.026 LSB
as the node steps, then a slope of about 0.01 LSB in 200 ns.

![droop](img/droop.png)

**Full scale against temperature** (fs, tt, trim 8 picked at 27 C; ext, [R1]), at three supplies.
This plot is of the earlier design (one cascode and switch pair a unit, the earlier S/H); [CI0]
gives -3.05% at -40 C and +2.80% at 85 C at tt on this design, against -3.15% and +2.66% there.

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
  phase VHOLD is within 0.5 LSB of its final value at ss_cold (0.05 LSB, [CI], ext; 0.27 LSB at ss, 85 C, 1.62 V).
- The comparator should decide during the next hold phase: VHOLD then moves by less than
  0.03 LSB over 200 ns ([CI], ext). The benches read the held level 95 ns into the hold.
- Logic delays (ctrl_smoke, [CI], the logic as kit-cell transistors, from the pin behind its
  1 kOhm to the output, at half supply; with 10 fF on each output, the kit cells without layout
  parasitics, PHI and D0 on their falling edges, D1 and MUXEN on their rising edges): CODE_IN to
  D 0.15-0.34 ns, SAMPLE_IN to PHI 0.22-0.46 ns, TEST_EN to MUXEN 0.12-0.27 ns (ff_hot to
  ss_cold). With the core's own loads on PHI and MUXEN, and on the slower edges, the delays are
  longer. SAMPLE_IN to PHI then exceeds half a nanosecond at ss_cold: 0.56 ns falling and 0.69 ns
  rising on tdac_sh and the core's 20 fF wire, TEST_EN to MUXEN 0.39 / 0.41 ns rising / falling on
  tdac_mux ([R3], sch, the same cells, ss_cold only). D0's rising edge, through the o21ai_0's series
  PMOS, takes 0.75 ns on 10 fF; on tdac_drv's input CODE_IN to D0 and D1 is faster, 0.25-0.45 ns
  over both edges ([R3]).

**After power-up, and after IREF returns,** the held level is valid only once the bias lines have
settled, which takes up to 10.0 us ([R2], ext, no mismatch; code 255 at 5 MHz, VDD ramped from
0 V in 0.1 us with IREF following it). The reference pulls VBP, the gates of the 255 unit
sources, down from VDD, and VBC settles after it: the held level first reads above 20 LSB 3.8-5.0 us
after the ramp; it then overshoots its final value by 1.7 LSB (tt, ff_hot) to 5.6 LSB (ss_cold), and
stays within 0.5 LSB of it from 9.4 us (tt, ff_hot) and 10.0 us (ss_cold) after the ramp ends.
After IREF has been away for 2 us, the held level is within 0.5 LSB from 3.3 us (ss_cold), 5.5 us
(tt) and 6.7 us (ff_hot) after IREF is back. The times are read once an update (to 0.2 us). A
receiver must treat the threshold as invalid for that long after either event, not for one update.

Test mode (TEST_EN = 1): PHI = 1 (switch closed), MUXEN = 1 (ATEST on), and the code is a counter
that RST_N clears and that steps on each rising TCLK edge (0, 1, ..., 255, then 0 again);
TCLK to D 0.38-0.90 ns ([CI]; TCLK rising to D0 rising, with 10 fF on each output, the kit cells
without layout parasitics; on tdac_drv's input at ss_cold 0.74 / 0.73 ns to D0 rising / falling,
[R3]). At <= 500 kHz each code stands at least 1 us, enough for the pad's
12 pF behind the DAC node and the mux (R_on <= 2.8 kOhm, [CI]) to settle. The whole bench reads
ATEST at the test mode's operating point (its DC level, as the tester reads it). With TEST_EN = 0 the counter holds.

## Electrical characteristics

Over the corners and fixed-seed mismatch where the row asks for it, after trim unless said.
"min / typ / max" are over the runs named; typ is tt. Limits are the specification's binding rows
(the locked rows of signoff/tdac.limits.toml) and the project's own rows (signoff/tdac.toml).

### Specification rows

[CI] is the CI run of commit 2b79715 (runs/ci.md): every row at the corners and on the mismatch
dies it names, as signoff's table printed them. The circuits of that commit are those of this page
(the per-bit array drawn, the S/H with its feed MiM); only tdac_array is drawn, so "ext" is the
array's extraction with every other block as its schematic.

| Row | Conditions | Min | Typ | Max | Limit | View, run |
|---|---|---|---|---|---|---|
| DNL (dnl) | static sweep, 256 codes, 30 fixed-seed dies at each corner and the nominal die, trimmed | 0.037 | | 0.337 (ss_cold, sample 19) | <= 0.8 LSB | ext, [CI] |
| DNL, stretch (dnl_stretch) | same runs | | | 0.337 | <= 0.5 LSB | ext, [CI] |
| INL, endpoint (inl) | same runs | 0.062 | | 0.226 (ss_cold, sample 28) | <= 1.0 LSB | ext, [CI] |
| DNL and INL of the model's equations, 1,000 dies a corner (no row) | unit spread from 12 block dies a corner, the earlier array | DNL mean 0.142 (ff_hot) | DNL 0.157, INL 0.135 (tt) | DNL 0.658, INL 0.358 (ss_cold) | | model, runs/model_mc.md (not re-run on the per-bit array) |
| Full-scale error of the held level after trim (fs_err) | 27 C; tt, ss, ff at 1.62, 1.80, 1.98 V | -0.841 (ff, 1.62 V) | -0.37 | -0.359 | +/-1.5% | ext, [CI] |
| Full-scale drift (fs_drift, reported) | -40 C and 85 C, trim picked at 27 C | -3.45 (ff, -40 C) | -3.05 / +2.80 | +2.80 (tt, 85 C) | reported | ext, [CI] |
| Settling at the end of the sample phase (settle) | 0 -> 255, 255 -> 0, to and from 228; ss_cold | | | 0.049 | <= 0.5 LSB | ext, [CI] |
| Hold droop over 200 ns (droop) | node steps full scale both ways; ff_hot | | | 0.026 | <= 0.25 LSB | ext, [CI] |
| Power at 5 MHz, reference branch included (power) | tt; VDD's current in bench whole: tdac, IREF's 10 uA, and the comparator pair that the bench puts on VHOLD, with its tail and bias currents drawn from VDD | | 276.9 | | <= 470 uW | ext, [CI] |
| Power at the other corners (no row) | ss_cold / ff_hot; the same currents, the comparator pair on VHOLD included | 227.0 | | 342.0 | | ext, [CI] (bench whole) |
| Held level off the endpoint line, whole circuit (main_typ) | full-scale, major-carry and 1-LSB steps; tt | | 0.071 | | <= 0.5 LSB | ext, [CI] |
| Same, every corner (main_corners) | tt, ss_cold, ff_hot | 0.070 | | 0.162 (ff_hot) | <= 1.0 LSB | ext, [CI] |
| Model against transistors (model) | held level, every code (the ramp 0..255), tt | | | 0.0215 | <= 0.25 LSB | model against ext, [CI] |
| Logic bench: failed checks (logic_failures) | self-checking bench around the model | | 0 | | 0 | RTL, [CI] |
| Logic bench: checks made (logic_checks) | every code stepped, wrap, reset, stray TCLK | | 1213 | | >= 256 | RTL, [CI] |
| Reset test: outputs unknown after reset (logic_reset) | Icarus, each output alone | | 0 | | 0 | RTL, [CI] |
| Setup slack of the routed logic (flow_setup) | slow (ss, -40 C, 1.60 V) and fast Liberty corners, 5% derate, 20 ns clock | 0.12 | | | >= 0 ns | routed, [CI] |
| Hold slack of the routed logic (flow_hold) | same | 0.12 | | | >= 0 ns | routed, [CI] |
| Violations left by the router (flow_route) | one routed layout | | 0 | | 0 | routed, [CI] |
| DNL of the drawn array alone (array_dnl, tdac_array.toml) | through tdac_drv, no mismatch; tt, ss_cold, ff_hot | 0.0004 | | 0.0018 (ff_hot) | <= 0.8 LSB | ext, [CI] |

### The project's rows

| Row | Conditions | Min | Typ | Max | Limit | View, run |
|---|---|---|---|---|---|---|
| Trim gain g(0) (trim_span_low) | 10 fixed-seed dies, tt | 0.8138 | | 0.8213, **unmet** on 4 of 10 (listed) | <= 0.82 | ext, [CI] |
| Trim gain g(15) (trim_span_high) | same | 1.1743, **unmet** on 4 of 10 (listed) | | 1.1852 | >= 1.18 | ext, [CI] |
| Largest trim step (trim_step) | same | 2.482 | | 2.573, **unmet** on 9 of 10 (listed) | <= 2.5% | ext, [CI] |
| trim.py's prediction of each trim level (trim_prediction) | same | 0.031 | | 0.089 | <= 0.25% | ext, [CI] |
| Full scale after trim, IREF 0.85-1.15 x 10 uA (fs_iref_scan) | 63 points, 27 C, 1.80 V, tt | -1.027 (IREF x 0.923, trim 11) | | +0.936 | abs <= 1.5% | ext, [CI] |
| ATEST-to-held offset, fresh against tools/atest_offset.toml (atest_offset_record) | tt, trim 8 | | 0.016 | | <= 50 uV | ext, [CI] |
| Bit 7's cascode Vsd - Vdsat, trimmed (headroom_hot_lowv) | ss, 85 C, 1.62 V, load high | | | 0.086 | >= 0.06 V | sch array, [CI] |
| Same at the tester's reading (headroom_tester) | 27 C, 1.80 V, trim 8, ss, load high | | | 0.200 | >= 0.06 V | sch array, [CI] |
| Settling at the hot crossing (settle_hot_lowv) | ss, 85 C, 1.62 V, load high | | | 0.274 | <= 0.5 LSB | ext, [CI] |
| DAC node capacitance with the S/H's feed MiM, codes 0 / 128 / 255 (no row; settle prints it) | ss_cold / ss, 85 C, 1.62 V | 0.43 / 0.44 / 0.84 | | 0.43 / 0.48 / 1.03 | | ext, [CI] |
| S/H R_on, 0-1.05 V (sh_ron) | ss_cold | | | 4.30 (at 0.85 V) | <= 5 kOhm | sch, [CI] |
| S/H leakage into VHOLD, 1 V across (sh_leak) | ff_hot | | | 0.106 | <= 1 nA | sch, [CI] |
| S/H pedestal on the DAC node, 0-1 V (sh_pedestal) | the core, eleven levels; ss_cold, tt, ff_hot | 0.079 (ss_cold) | 0.157 | 0.206 (ff_hot) | <= 0.5 mV | ext, [CI] |
| Bow of the pedestal over 0-1 V, and at code 0 (no row; sh_pedestal prints them) | ff_hot | | | bow 0.218, code 0 -0.002 | | ext, [CI] |
| Model against transistors on steps (model_steps) | whole's codes: full scale both ways, the major carries, 1-LSB steps; tt | | 0.070 | | <= 0.25 LSB | model against ext, [CI] |
| Same at ss_cold (model_steps_cold, stretch) | same codes, ss_cold | | | 0.081 | <= 0.25 LSB (gates nothing) | model against ext, [CI] |
| A receiver's latch on VHOLD (kick) | two StrongARM latches (4 um input pairs), 201 MHz, clock on against off; ss_cold, tt, ff_hot | 1.33 (ss_cold) | 1.82 | 2.87 (ff_hot), **unmet** (listed) | <= 0.25 LSB | ext, [CI] |
| Mux R_on, 0-1.05 V (mux_ron) | ss_cold (tt 0.85, ff_hot 0.49) | 0.49 | 0.85 | 2.78 | <= 5 kOhm | sch, [CI] |
| Mux off capacitance on IOUT (mux_cin) | three corners | 4.18 | 4.56 | 4.92 | <= 20 fF | sch, [CI] |
| Mux off leakage, 1 V across (mux_leak) | ff_hot | | | 0.101 | <= 1 nA | sch, [CI] |
| Logic as transistors: output bits off their level (ctrl_smoke) | normal and test mode, three corners | | 0 | | 0 | sch, [CI] |
| Sweep against operating points (sweep_static) | codes 0, 127, 128, 255, tt | | 0.92 | | <= 195 uV | ext, [CI] |

Also measured, no row: full scale over supply at 27 C, 1.62 to 1.98 V, after trim: +0.043% (tt),
+0.045% (ss), +0.053% (ff) of full scale ([CI], ext; the architecture's budget is 0.1%).

**The receiver's comparator.** VHOLD is a held node of ~0.29 pF (ff_hot; 0.34 pF typical, 0.39 pF
ss_cold, bench kick's figure). For the held level to move by no more than 0.25 LSB (~1 mV), the
receiver's comparator may put back at most 0.25 fC on VHOLD per decision. A StrongARM latch with
4 um input pairs connected straight to VHOLD puts 3.2-5.6 fC and moves it by 1.3-2.9 LSB ([CI],
ext; runs/kick.md), so the receiver must buffer VHOLD (a preamplifier or a source follower) before
its latch. A larger C_H does not close this: 0.82 pF still leaves 1.1 LSB and misses settling by
nine times its limit (runs/kick.md, attempt 3).

## Offsets and errors before and after trim

The trim scales the reference's gain, so it moves every level in proportion to the code: it
corrects full-scale (gain) error, and leaves the code-0 level, DNL and endpoint INL as they are.

| Error | Before trim | After trim | View, run |
|---|---|---|---|
| Full-scale error of the held level, 27 C, 1.80 V | ATEST at code 255, trim 8: 0.8537 V (ff_hot's process and load), 0.9923 V (tt), 1.1199 V (ss_cold's); with the -0.14 mV ATEST-to-held offset that is -14.3%, -0.37%, +12.4% | -0.79% (ff, trim 14), -0.37% (tt, trim 8), -0.50% (ss, trim 3); -0.84 to -0.36% over supply | ext, [CI] |
| Full-scale error across the load's spread (IREF 0.85-1.15 x 10 uA standing in for it), 27 C, 1.80 V | about -15% to +15% (full scale follows IREF) | -1.03% to +0.94% | ext, [CI] |
| Full-scale error at -40 C and 85 C | (the same gain error plus the drift below) | -3.45 to -3.05% at -40 C, +2.36 to +2.80% at 85 C | ext, [CI] |
| Code-0 level (zero offset) of the held level | +0.02 to +0.13 mV at tt, ss_cold and ff_hot (-0.03 mV once at ff_hot): under 0.035 LSB | the same: the trim does not move it | ext, [CI]: VHOLD in whole.txt at the bench's read times (95 ns into each hold) at its five code-0 updates |
| ATEST-to-held offset at code 255 (ATEST DC minus VHOLD 95 ns into the hold) | -0.137 mV (tt, trim 8); it is the typical die's, a design figure | tools/trim.py subtracts the same -0.137 mV on every die (tools/atest_offset.toml); what a die differs from it by is in the fs_err figures above | ext, [CI] |
| S/H pedestal on the DAC node | 0.08-0.21 mV worst over 0-1 V at the three corners | not trimmed; in the held levels above | ext, [CI] |
| DNL, endpoint INL | | not trimmed; every sweep measures a trimmed die (above) | ext, [CI] |
| Held level off the endpoint line (whole) | | 0.070-0.162 LSB; the line takes out gain and zero offset | ext, [CI] |

The code-0 held level is what the S/H's pedestal at 0 V (under 0.04 mV now: sh_pedestal's
ped_code0_mv), the comparator pair's gate (+0.02 to +0.09 mV while the pair's nodes settle after
VHOLD falls) and the sample phase's residue leave (doc/failures.md, item 47; runs/pedestal.md).

## Full scale over temperature, and a tracking reference

The held level at code 255 is, to first order,

    V_FS = 255 * I_unit * R_L = 255 * a * g(k) * IREF * R_L

with a the mirror's ratio and g(k) the trim's gain. With IREF a fixed 10 uA, V_FS follows R_L:
the trim at 27 C takes out R_L's process spread, and what is left over temperature is R_L's
temperature coefficient (res_high_po) and the mirror's drift. Measured at tt with the 27 C trim
([CI], ext): -3.05% at -40 C and +2.80% at 85 C, about +0.047%/K; at ss_cold's and ff_hot's
process and load -3.20 to -3.45% at -40 C and +2.36 to +2.60% at 85 C ([CI]). The plot is [fs_temp.png](img/fs_temp.png).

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
   code as V(k) = V8 * g(k)/g(8) + 0.137 mV, with g(k)/g(8) = (74 + k)/(90 - k), and picks the k
   nearest 255/256 V. A reading that is not a positive number, or whose nearest code still misses
   the target by more than half the largest step between neighbouring codes (the step from 14 to
   15), exits 2 with the reason. Near trim 0 the steps are smaller than that, so a die just beyond
   the reach of trim 0 is accepted with its full scale outside +/-1.5%: readings V8 = 1.2295 to
   1.2329 V pick trim 0 with a predicted full-scale error of +1.50 to +1.78% (tools/trim.py's pick
   and prediction run over readings of 1.225-1.236 V; no circuit simulated). Such a die's untrimmed
   full scale is 23% or more high, beyond the slow corner's +12.4%.
6. Program TRIM[3:0] = k in the platform's trim register or fuses; TEST_EN = 0 for normal use.

For a linearity screen, step through all 256 codes in test mode and read ATEST at each. The
100 MOhm tester against the ~11-13 kOhm of the load and the mux lowers a reading by ~0.1 mV at
full scale (0.03 LSB); the trim's offset was measured with that load in place.

Every bench in this project replays this procedure on its own simulated die before it measures:
the reading at trim 8, the pick by tools/trim.py, then the run's corner (benches/tdac_bench.py).
So every "after trim" figure above is a die trimmed as the tester trims it.

## The behavioural model

model/tdac_model.sv is a real-number SystemVerilog model of the analog core for your receiver's
own simulations: inputs D[7:0], TRIM[3:0], PHI and MUXEN (the core's pins behind tdac_ctrl),
outputs VDAC (the DAC node), VHOLD and ATEST as reals in volts. Its equations stand at the top of
the file. It reads one parameter file (`+params=FILE`, one `name value` a line), which
benches/model.py writes from block runs at one corner, the die trimmed as the tester trims it.

What it covers:
- the static levels: each bit's current at its operating voltage with its output conductance,
  the load, and the trim's gain law;
- the DAC node's capacitance as a law of the units on (measured at 0, 32, ..., 224 and 255 units,
  linear between), so a full-scale step settles through the capacitance that its code has;
- the sample phase: the node and C_H through the switch's R_on, exactly for each 50 ps step;
- the pedestal at SAMPLE's fall (linear in the held level), the leakage while held, and the test
  mux with the pad.

What it leaves out: a receiver latch's kick-back (see the kick row), the switches' glitches on
the DAC node (the S/H hides them from VHOLD), noise, supply and temperature within a run (one
parameter file a corner), the bias lines' settling after power-up or a TRIM change (see
[Timing](#timing)), and two
transistor effects the step bench shows: after 0 -> 255 the model leaves 0.06 LSB short at
ss_cold where the transistors settle (the node's capacitance follows the level, the model's the
code), and at tt the transistors' level after 129 -> 255 is 0.29 mV below that after 0 -> 255
(runs/model_steps.md).

Where it was compared with the transistors ([CI], the drawn array extracted, the other blocks as
schematics, the same trimmed die):

| Comparison | Codes | Corner | Worst held level off the transistors' | Limit |
|---|---|---|---|---|
| model | the ramp 0..255, one LSB a step | tt | 0.0215 LSB | <= 0.25 LSB |
| model_steps | 0, 255, 0, 127, 128, 127, 128, 129, 255, 254, 255, 0, 1, 0, 64, 63, 192, 191, 255, 0 | tt | 0.070 LSB | <= 0.25 LSB |
| model_steps_cold | the same | ss_cold | 0.081 LSB | reported |
| residue after 0 -> 255, model / transistors | the same | tt / ss_cold | -0.018 / -0.001, -0.062 / +0.003 LSB | reported |

The step comparison catches a doubled node capacitance at tt (0.31 LSB) and a doubled C_H at
ss_cold (0.66 LSB); tests/test_model_sv.py holds the model's settling to the closed form
dV C_H / (C_H + C_node) exp(-T / (R_L (C_node + C_H))) within 10% (runs/model_steps.md).

To run it at a corner of your choice:

    signoff sim signoff/tdac.toml model_steps --corner tt --samples 0 --out build/m
    # parameters: build/m/spec/model_steps/tt/tdac_model.params
    iverilog -g2012 -o tb.vvp model/tdac_model.sv your_bench.sv
    vvp -n tb.vvp +params=build/m/spec/model_steps/tt/tdac_model.params

Drive TRIM with the die's trim code (the file's `trim_code` is the code the tester's replay
picked for that die); benches/tdac_model_tb.sv is a bench that steps a list of codes
(`+codes=FILE`) through 5 MHz updates and prints each held level.

## Rows that do not apply

The specification asks for each feedback amplifier's stability and each self-biased block's
start-up. tdac has neither: no amplifier closes a loop (the reference is a chain of current
mirrors and a replica diode, the sample-and-hold a passive switch and capacitor), and no block
biases itself: all bias comes from IREF through mirrors, so with IREF at 0 every current is 0 and
with IREF at 10 uA there is one operating point. How long the bias lines take to reach it after
power-up or IREF's return is under [Timing](#timing). A change that adds either needs its row first.

## Runs behind the figures

| Run | Command | Folder | What it gave |
|---|---|---|---|
| [CI] | `CI=true bash .ci/run` in a fresh clone of commit 2b79715, shared/ beside it, empty HOME, 8 cores, 2026-12-23 (runs/ci.md) | build/signoff/tdac, build/signoff/tdac_array in that clone | every row of both configurations at its corners and mismatch dies (ext where the array is listed) |
| [CI0] | the same on commit 78ba96c, 2026-12-23 (runs/ci.md) | the same | the plots dnl_inl.png, settle.png and droop.png from its sweep, settle and droop folders (doc/plots.md); its tables equal [CI]'s row by row but for the model row (0.021 LSB) and the rows [CI] added (model_steps) |
| [R1] | `signoff sim signoff/tdac.toml fs --corner tt --samples 0 --at temp=-40,-10,27,55,85 -j 2`, 2026-12-22, on the files of commit 5b1399f (the earlier design) | build/plots/fs_temp | fs_err_pct at five temperatures and three supplies, trim 8 (ext): fs_temp.png |
| [R2] | a one-off script on the core (not a bench), tt, ss_cold, ff_hot, 2026-12-23, on commit 879af5e's circuits (runs/powerup.md) | build/pu/run_* | the held level after a supply ramp from 0 V and after IREF's return (ext, no mismatch) |
| [R3] | two scratch decks of tdac_ctrl on the core's loads and on 10 fF, ss_cold, 2026-12-23, on commit 879af5e's logic (runs/logic_delays.md) | build/pu/delays | the logic's delays on both edges (sch) |

The bias deck (benches/bias.sp, no row) reads device names inside the array (@m.xarr...), which
the extracted array does not have; it runs in crossings/tdac_crossings.toml, where the array is
its schematic.
