# Design failures

Each failure met while building tdac: what was seen (with the run, always the schematic unless
said), its cause, and the fix. Newest last.

## Reference mirror and trim (spice/tdac_ref.sp)

1. **Replica gave the sources too much headroom.** With the VBC replica an lvt diode 0.42/4 at
   ~1 uA, each unit source had Vds - Vdsat = 0.22-0.32 V (bias deck at tt, ss_cold, ff_hot), and
   at ss/85 C/1.62 V the cascode fell into triode (margin -0.13 V at V(IOUT) = 1.15 V, untrimmed).
   Cause: the diode's Vsg was far above the cascode's. Fix: 0.42/1.5 fed by 6 leg units, which
   tracks the cascode over corners: margin 0.084-0.108 V at all four.
2. **Narrow trim legs carried less current.** The trim steps came out 2.04-3.68% against a
   designed 2.47-2.49% (16 trim codes at their operating points, tt; now the bench trim). Cause: the 1 um wide leg carried 31% less per um than
   the 74 um fixed leg (narrow-width effect), so every trim bit was weak. Fix: every NMOS leg and
   the input diode are made of one unit device, nfet_01v8 2/16, with m= on the kit device.
3. **The half unit was not half.** Alternate trim steps were 2.43% and 2.50%. Cause: bit 0's
   half unit (two unit sources in series) carried 0.487 of a unit: the lower device's body effect.
   Fix: the lower device 4.28 um wide: 0.500 at tt, 0.495-0.504 at the corners.
4. **The trim span fell short.** With legs 74 + k and diode 45 - k/2 the steps were 2.45-2.48%
   and g(15)/g(0) = 1.4397, leaving g(0) a window of 0.06% between g(0) <= 0.82 and g(15) >= 1.18.
   Cause: the legs lose a little current as V(VBP) falls with k. Fix: legs 77 + k and diode
   43 - k/2, whose paper steps rise from 2.48% to 2.52% and offset that: simulated 2.47-2.49%,
   span 1.443, g(0) = 0.819, g(15) = 1.182 (bench trim, tt).
5. **VBC kicked by a full-scale step.** The held level at full scale was 2.5 mV below the tester's
   DC reading (bench fs, tt, 1.8 V). Cause: a full-scale step moves every unit's common node by
   ~0.5 V; the cascodes' gate-drain overlap moved VBC by 5.8 mV, which the replica (~20 uS)
   restores in ~250 ns. Fix: a 14 pF pfet gate capacitor from VBC to VDD (kick 1 mV). A bigger
   cascode (8/4) was tried and made it worse (4.2 mV low): more gate charge.
6. **VBP kicked by a full-scale step.** After fix 5, VBP still rose ~0.25 mV at a full-scale step
   and relaxed over ~1 us (86-110 pF of source gates on the diode's ~135 uS); at gm/I ~ 8/V that is
   0.25% of full scale, and settle read 0.61 LSB at ss_cold (row 0.5). Cause: the common node's
   0.46 V swing moves each source's drain ~5.5 mV through the 2/1 cascode (gain ~80), and at a
   source margin of 0.086 V the source's gate-drain capacitance is 11 fF (channel, not overlap),
   ~18 fC in all. Fix: a longer replica (0.42/2.05) gives the sources ~0.18 V of margin, where
   that capacitance is ~3.5 fF: the kick fell to ~72 uV, the held level at full scale is 0.9 mV
   below the DC reading (fs, tt), and settle reads 0.44 LSB at ss_cold. Tried and dropped: a 2/2
   cascode (-1.1 mV, 40 mV less headroom), a 4/2 cascode (-2.76 mV), more capacitance on VBC or
   VBP (0.05 mV and 0.27 mV for 14 pF and 43 pF).
7. **Supply sensitivity.** V(255) moved 13.8 mV (1.4%) from 1.62 to 1.98 V at tt (bias deck),
   against a 0.1% budget. Cause: the NMOS legs' drains sit at V(VBP), which follows VDD, while the
   input diode sits at its Vgs (R2 foresaw it). Fix: every NMOS unit has its own nfet_01v8_lvt 8/4
   cascode with its gate at the IREF node (the input's cascode sits in the IREF path), so the leg
   devices sit at 0.20-0.22 V whatever V(VBP) does: 0.046% at tt, 0.055% at ss_cold. Cascoding
   alone left 0.095-0.12%, from the sources' own output conductance at 0.08 V of margin; fix 6's
   margin took it the rest of the way. Smaller cascodes (4/2, 2/1) left 0.07-0.1%.
8. **The trim law had to move again.** With the legs cascoded, the counts of fix 4 (which relied
   on the legs losing current with k) stepped up to 2.523%. Fix: legs 74 + k, diode 45 - k/2,
   g(k)/g(8) = (74 + k)/(90 - k): 2.461-2.488%, g(0) = 0.819, g(15) = 1.182, and trim.py's
   prediction within 0.025% of every code (bench trim, tt).
9. **Open: cascode headroom hot at low supply, untrimmed.** At ss/85 C/1.62 V and trim 8 the
   DAC node reaches 1.157 V and the cascode margin is -0.044 V; at the trim such a die gets from
   the tester (V(255) = 1.048 V) it is +0.054 V. The crossings that close this are listed in
   signoff/pending.

## Sample-and-hold and test mux (spice/tdac_sh.sp, spice/tdac_mux.sp)

10. **Dummies closed with the switch.** Pedestal -2.4 mV at 0 V (sh_pedestal, tt). Cause: the
   dummies were driven from the switch's own phases, so the nfet dummy closed before the nfet
   switch opened and drew its charge from IN. Fix: two more inverter stages, so the dummies close
   40-80 ps after the switch opens: 0.19 mV.
11. **Switch leakage at minimum length.** 1.52 nA into VHOLD at ff_hot with the nfet at 2 x 2/0.15
   (sh_leak; budget 1 nA). Cause: short-channel off current. Fix: L = 0.25, where the lvt model
   also has a lower Vt: 0.11 nA, and a lower R_on.
12. **Dead band between the devices.** R_on 6.25 kOhm at 0.80 V (sh_ron, ss_cold) with a 2 x 3/0.35
    pfet beside 2 x 1/0.15 nfets. Fix: the L = 0.25 nfet of item 11 reaches higher: 3.9 kOhm.
13. **A wider pfet made the pedestal depend on the node.** 2 x 5 um pfets gave R_on 2.8 kOhm but a
    pedestal over 0.5 mV once the DAC node had less than 0.35 pF. Fix: back to 2 x 3 um; the
    pedestal holds to ~0.28 pF on the node (see doc/design_review.rst for the node's capacitance).

## Test logic (rtl/)

14. **Outputs with no driver after mapping.** Cause: Yosys did not know the kit cells' pin
    directions. Fix: read_liberty -lib before synthesis.
15. **Ports out of order.** read_slang put D first. Fix: rtl/synth.tcl passes the port order to
    rtl/spice_ports.py, which checks it against the module.

## Benches

16. **A static sweep by operating points was too slow.** One operating point a code took 3-7 s:
    ngspice fell into gmin stepping at most codes (the mux off leaves ATEST on 100 MOhm; the
    comparator pair with its second input at 0.5 V sits at the edge of cut-off). A DC sweep that
    moved the switch gates smoothly with the code still fell into gmin stepping at a third of its
    points (5-11 minutes a die). Bench sources written as nested floor() expressions also cost
    ~30 s to load. Fix: the code steps in a transient, 100 ns a code, with gear integration, and
    the bench checks it against operating points at four codes (static_check_uv, 101 uV at tt).
17. **The stepped sweep was not static.** First with the mux on (12 pF on the node: ~120 ns), then
    with the sample switch closed (C_H on the node: an 11 ns tail), the codes read 0.2-9 mV off
    their operating points. Fix: the sweep runs with the switch open and the mux off, as the node
    is while it settles in normal mode.
18. **A long PWL was ignored.** The whole bench's TCLK, 255 pulses written as a 1,021-point PWL and
    given to the running session with alter, never moved: ATEST read 0 V and the trim pick failed.
    Fix: TCLK is a PULSE source with a pulse count.
19. **Counting to 255 in the whole bench was too slow.** The replay through the test mode with 255
    TCLK edges had not finished after 15 minutes: every edge switches the array as transistors
    (~5 s of simulation an edge). Fix: the counter's eight flip-flops start at 255 by an initial
    condition on their slave latches, with RST_N high, and the replay reads ATEST after 2.5 us of
    pad settling in test mode; the counting itself is shown by benches/ctrl_smoke.sp.

## Sweep, convergence and CI time

## Trim, full scale and crossings

## Drawn array (layout/tdac_array.py)

20. **Dummy sources and cascodes kept by LVS.** The first drawing tied each dummy's source, drain
    and switch nodes to VDD but left its gates on the row's shared VBP poly sheet and VBC poly
    strip: lvs counted one pfet_01v8 and one pfet_01v8_lvt more in the layout than in the
    schematic (the dummies merged in parallel, gate on VBP or VBC, source = drain = VDD). Cause:
    signoff's lvs drops a dummy only when all its terminals are on one net. Fix: each unit has its
    own poly (0.315 um from the next unit's), contacted to VBP and VBC in real units and tied to
    VDD on li in dummies; the schematic did not change.
21. **Contacts on the shared tap strip merged.** KLayout's ct.1_b found 1,620 mcons longer than
    0.17 um. Cause: a turned row lays its contacts on the same VDD strip as the upright row above
    it, and the pattern was not symmetric about the unit's centre, so the two rows' contacts
    overlapped by 0.16 um. Fix: the strip's licons and mcons are placed symmetric about x = PX/2.
22. **Latch-up spacing.** Magic's LU.3 found 1,296 places with p-diffusion 15 um or more from an
    n-tap: the switch pair sat 15.3 um from the VDD tap strip at the other end of the unit. Fix:
    an n-tap strip in each channel and one outside each ring row, tied to VDD at the right edge.
23. **Poly contacts too near p-diffusion.** Magic's licon.9 + psdm.5a found 2,106 poly contacts
    0.19-0.215 um from p-diffusion (rule 0.235 um; KLayout's deck does not check it). Fix: the unit
    pitch went from 4.8 to 4.9 um so that the VBP contact clears the source by 0.235 um, and the
    switch gates are contacted 0.24 um below their diffusion.
24. **IOUT's wiring over budget.** The first arrangement ran every line (IOUT, the dump and the 16
    gate lines) along a channel between two rows: the extraction gave IOUT 401 fF of wiring
    (signoff extract), against 0.25 pF for IOUT with its devices. Cause: every unit reached IOUT
    by a metal-1 stub of ~4.5 um through the channel, beside the gate stubs (140 fF to SW4-SW7),
    and IOUT's trunk lay 0.4 um from the dump's (121 fF to VSS). Fix: the channel holds IOUT and
    an n-tap strip alone (1.8 um high, stubs of 0.8 and 2.2 um); the dump and the gate lines run
    over the sources, reached by stubs that go up; IOUT's trunk is 2 um from the others and ends
    at its lowest line. Extracted wiring 160 fF; with the devices, 215 fF on IOUT with every
    output switch off (AC at 1 MHz, tt, extracted netlist).
25. **The gate lines kicked VBP.** With the dump and gate lines on metal 2 straight over the
    sources' poly, array_sweep at tt (extracted) read DNL 1.22 LSB, INL 1.20 LSB and
    static_check_uv 4,723: after the major carry the level sat 4.7 mV low and was still rising
    100 ns later. Cause: the lines coupled to the VBP poly with unequal capacitances (SW7 70 fF,
    SWB7 104 fF in the extraction), so each code step left a net charge on VBP, which the
    reference restores over ~1 us (items 5 and 6). Fix: an li sheet on VDD over each source's
    gate, under the lines: SW7 2.1 fF and SWB7 3.9 fF to VBP; DNL 0.020 LSB and static_check_uv
    84 (array_sweep, tt, extracted).
26. **Settling on the extracted array.** settle at ss_cold with the extracted array in place of
    the schematic (a working copy of signoff/tdac.toml with the array's layout) read 0.79 LSB for
    0 -> 255 (row 0.5), 0.70 LSB with tdac_core's estimated wire loads inside the array cut to
    20 fF each (the extraction replaces them), against 0.37 LSB for the schematic array with the
    same cut. Runs with some of the extracted capacitors left out (the cell's `extracted` key in
    the working copy) found the causes: 29 fF from the VBC rail to IOUT's channel line (a
    full-scale step kicks VBC: 0.11 LSB), and SWk and SWBk unequally coupled to VBP (1.1 fF
    apart for bit 7, the upper line of each pair taking more). Fix: a VSS guard line over the
    switches between IOUT's channel and the VBC rail (IOUT to VBC 4 fF), VSS lines on both sides
    of the gate lines, and turned rows swapping the heights of SWk and SWBk (SW7 2.25 fF, SWB7
    2.38 fF to VBP): 0.52 LSB. IOUT's wiring rose to 167 fF (222 fF with the devices, every
    output switch off; 922 fF with every switch on, the common nodes then hanging on IOUT,
    against 750 fF for the schematic array). A VSS stub that also balanced the gate stubs'
    coupling to VBC (SW7 15 fF against SWB7 11 fF) made it 0.56 LSB and was dropped: the
    imbalance offsets part of some other kick on VBC, not traced further. Open: 0.52 LSB
    against 0.5.
    Leaving out the gate lines' capacitors took 0.15 LSB off the first drawing's figure: they
    carry up to 0.64 pF (SW7, SWB7) where tdac_core estimated 0.28 pF, so tdac_drv's edges are
    slower than the schematic assumed.

## Settling
