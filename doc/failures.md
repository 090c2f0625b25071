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
9. **Cascode headroom hot at low supply, untrimmed.** At ss/85 C/1.62 V and trim 8 the
   DAC node reaches 1.157 V and the cascode margin is -0.044 V; at the trim such a die gets from
   the tester (V(255) = 1.048 V) it is +0.054 V. Settled by the crossings: item 26.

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

20. **Open: no DC operating point without gmin stepping (design review E).** Seen: every point of a
    .dc of tdac_ref (bias deck circuit, tt) starts dynamic gmin stepping, and so does a three-device
    case of its replica branch (sink nfet_01v8 6 x 2/16, cascode nfet_01v8_lvt 6 x 8/4, diode
    pfet_01v8_lvt 0.42/2, both gates at 0.6467 V). What the runs show (plain ngspice decks on the
    kit's tt models): (a) Newton from ngspice's own starting point fails for the three devices, and
    whether it fails changes erratically with size and bias: diode length 1.7, 2.4 or 3 um
    converges, 1.5, 1.8-2.2, 2.6, 2.8, 3.5 and 4 um do not; gates at 0.60 V and 0.656-0.66 V
    converge, 0.640-0.654 V and 0.70 V do not; the cascode's gate alone at 0.70-0.80 V and 1.2 V
    converges, at 0.65-0.68, 0.9 and 1.0 V not. No node of the stack is left to leakage at the
    solution (vbc sees 5.7 uS, the mid node 35 uS), and the devices' small-signal response agrees
    with finite differences of the operating points to four digits. (b) Once the first point of a
    .dc needed gmin stepping (or source stepping, true gmin stepping, or the transient operating
    point), every later point needs it too, even in a sweep of a source that drives nothing (11 of
    11 points). Started from .nodeset values of that same solution, the same sweeps need it at no
    point: the three devices 0 of 11, tdac_ref alone (73 nodesets) 0 of 11, the whole core (145
    nodesets outside the array) 0 of 11, 99 Newton iterations in all. (c) No option changed it:
    reltol 1e-2, abstol 1e-9, vntol 1e-4, gmin 1e-10, rshunt 1e12-1e8 (1e7 spared 8 of 11 points),
    pivtol up to 1e-3, pivrel, klu, bypass, gminsteps, noopiter, gear. (d) From nodesets, code steps
    through tdac_drv still fall back: D jumping rail to rail at 12 of 17 points, D ramped over two
    DC points at 40 of 65. (e) The other NMOS cascodes converge at every point of a sweep of a
    source that drives nothing: the input stack with its 10 uA, a fixed leg (74 units), a trim leg
    on and off, and a fixed leg into the PMOS diode (45 units), 0 of 11 each; the replica branch fed
    from its real input stack, 11 of 11. (f) Replica diodes of the same W/L (0.205), with the real
    input stack, sweep of a source that drives nothing, at tt, ss_cold and ff_hot: 0.42/2.05 (the
    design) and 0.84/4.1 fall back at every point at tt and ss_cold and at none at ff_hot; two
    0.42/4.1 in parallel the same; 2/9.76 at tt only; 1/4.88 at none of the three (V(VBC) 20 mV
    lower than the design's at tt). With no trend in size, no size was taken from this. Cause: (b)
    lies in ngspice's DC continuation after a fallback; (a) in its Newton iteration from the default
    start, where no circuit cause was found. No circuit change: no size of the replica shows a
    fault, and changing its length would move the source margin of item 6. A DC sweep (~9 iterations
    a point where it converges, against ~130 a code for the stepped transient) waits for this (item
    21).
    (g) Again on the extracted array in the sweep's circuit (tt, gates from the bench's tables):
    a DC sweep of the code took 331 Newton iterations a code, 203 of 255 codes in gmin stepping, at
    ~4 ms an iteration (6 min a die); with itl2 = 400, with half-code steps, with the gates moving
    only between a half and a whole code (so that ngspice's predictor starts each code from the
    last one's solution), with the sample switch closed, and as one `op` a code from ngspice's own
    start, 40-80% of the codes still fell into gmin stepping. A source that drives nothing, swept
    with the code fixed, needed none (288 iterations for the operating point and 11 points). So
    the sweep stayed a stepped transient, 4 min 25 s a die on the extracted array, until
    item 41.
    (h) Cause of (b), (d) and (g), found on 2026-12-23: the sessions' `.spiceinit`, as signoff's,
    sets `ngbehavior=hsa` (the kit's HSPICE mode), under which ngspice's .dc solves every point
    with a full CKTop from its initial junction guess, as an `op` does, and never continues from
    the last point. A DC sweep of a source that drives nothing costs exactly an operating point's
    iterations a point, whatever itl2 (86 each on ref, array, load and S/H; 4 each on one NMOS and
    a resistor); without hs it costs ~2-12 a point. `set ngbehavior=a` after the deck is loaded
    does not change it. With the mode turned off behind the kit's parsing the code's DC sweep
    continues, but still falls into gmin stepping at 13 points at tt and 56 at ss_cold (item 55),
    so (a) stands: Newton from ngspice's own start does not converge in 1,000 iterations on
    array and load at tt (erratic with the blocks present: ref + array + load + S/H converges in
    86), and gmin stepping finds the solution. What is done with it: operating points go
    straight to gmin stepping with a factor of 3 (tdac_bench.OP_OPTIONS: ~3 times fewer
    iterations, the same solution to 0.2 nV; items 55, 56).
21. **The sweep through the bit drivers needs 100 ns a code.** Seen (tt, no mismatch, against a
    sweep of 100 ns a code): 50 ns a code read codes 160-255 up to 1.1 mV off (DNL 0.27 LSB where
    the 100 ns sweep gives 0.001 LSB); a Gray-code order, one bit changing a step, with 20 ns holds
    (40-120 ns after bits 4-7), up to 4.2 mV off; device bypass (option bypass=1) added ~0.9 mV at
    codes 127 and 128. Cause: near full scale the node approaches a new code with a tail of tens of
    ns; probably each unit turned on must first lift its common node by ~0.5 V on its own 0.39 uA
    (not separated in these runs). Fix: 100 ns a code, read 1 ns before the next edge, without
    bypass: codes 0, 127 and 128 within 2.2 uV of their operating points. The sweep's time: item 41.

## Trim, full scale and crossings

22. **Trim legs shared one mismatch draw.** Every NMOS leg, the input and the trim legs were m=
    copies of one nfet_01v8 2/16, so an 8-unit trim leg erred as much as one unit and the trim
    rows, run without mismatch, could not see a step moved by it. Fix: each unit its own instance
    (nested pairs in spice/tdac_ref.sp, as the array's units); the trim rows run on 10 fixed-seed
    dies at tt. The nominal die is unchanged (the cascodes and replica stay m= copies: argued in
    the file).
23. **Open: the trim rows fail under mismatch.** With the legs split (bench trim, tt, 10 dies,
    schematic): the largest step is 2.485-2.598% (9 of 10 over 2.5%), g(0) 0.8148-0.8235 (4 over
    0.82), g(15) 1.1761-1.1865 (4 under 1.18); the prediction holds (0.049-0.138%, row 0.25%).
    A step's sigma is 0.012% where only bit 0 toggles and 0.025-0.06% at the carries; full scale
    has 0.3% sigma (array, diode and input together). Cause: the limits leave no room for it.
    g(15)/g(0) >= 1.18/0.82 = 1.439 over 15 steps needs an average step of 2.458%, so with every
    step <= 2.5% a step may vary by 0.04% in all; and g(0) may lie only in 0.8147..0.82 even with
    every step at 2.5%, against 0.3% sigma of the die's own gain. Reaching 0.004% sigma of a step
    would take the leg and diode units ~100 times their area. Tried: every NMOS unit four times
    the area (two 4/16 in series, the input's part likewise; same 10 dies): bit 0's steps fell
    from 0.012% to 0.008% sigma, but the carries kept 0.024-0.061%, which come from the PMOS
    diode's removable units (array units, so that the diode mirrors the array), and the largest
    step was 2.502-2.572% on all 10; g(0) and g(15) failed on 4 each as before (the attempt is not
    kept). Not mended: listed, with the figures, for a decision on the trim pins' rows. What a die
    needs is its full scale after trim within 1.5%: a 2.6% step quantises to 1.3%, which leaves
    0.2% of that row for the rest.
24. **numpy numbers reached ngspice.** The first run of the IREF scan failed at its first point
    on all three parts: 'no such function as np.float64' after `alter iref dc=np.float64(8.5e-06)`.
    Cause: the scan's points were numpy scalars, whose repr names the type. Fix: plain floats
    (fs_scan.points), and a test that says so. The run failed, as it must, rather than pass.
25. **The IREF scan was too slow for CI.** 63 points of replay and transient took ~27 s a point
    with ngspice's default solver (~28 core-minutes). Fix: KLU (`.options klu`), which gives the
    same held level to 1 nV in half the time, and a transient that starts at the code-0 operating
    point with the switch closed in place of a whole code-0 update (same level to 1 uV): ~15
    core-minutes for the row, three parts side by side.
26. **Item 9 settled: the untrimmed die's cascode headroom at ss/85 C/1.62 V.** The bias deck reads
    -0.044 V at trim 8 there, but no die runs at trim 8 away from the tester (27 C, 1.80 V). A
    bench that replays the tester first (benches/headroom.py) reads +0.077 V on the trimmed die
    (trim 3, V(IOUT) = 1.023 V; crossings, schematic) and +0.218 V at the tester's own reading;
    both are rows at ss_cold moved to 85 C (headroom_hot_lowv, headroom_tester, >= 0.06 V).
27. **Open: settling misses at the hot crossing.** settle reads 0.88 LSB at ss/85 C/1.62 V with res
    and cap high, and 0.5015 LSB at tt with res and cap high (row 0.5 LSB; crossings, schematic),
    where the specification's corner (ss, -40 C) reads 0.44 LSB. VHOLD still rises 0.41 LSB in the
    last 10 ns of the sample phase at the hot crossing: C_H's charging is unfinished, with the load
    ~3% higher than at 27 C. Kept as the row settle_hot_lowv. Items 35 and 36 took it to 0.69 LSB
    (schematic array) and 0.82 LSB (extracted), and the tt crossing to 0.30 LSB; the hot crossing
    stays open and listed (runs/settle.md has the attempts).

## Drawn array (layout/tdac_array.py)

28. **Dummy sources and cascodes kept by LVS.** The first drawing tied each dummy's source, drain
    and switch nodes to VDD but left its gates on the row's shared VBP poly sheet and VBC poly
    strip: lvs counted one pfet_01v8 and one pfet_01v8_lvt more in the layout than in the
    schematic (the dummies merged in parallel, gate on VBP or VBC, source = drain = VDD). Cause:
    signoff's lvs drops a dummy only when all its terminals are on one net. Fix: each unit has its
    own poly (0.315 um from the next unit's), contacted to VBP and VBC in real units and tied to
    VDD on li in dummies; the schematic did not change.
29. **Contacts on the shared tap strip merged.** KLayout's ct.1_b found 1,620 mcons longer than
    0.17 um. Cause: a turned row lays its contacts on the same VDD strip as the upright row above
    it, and the pattern was not symmetric about the unit's centre, so the two rows' contacts
    overlapped by 0.16 um. Fix: the strip's licons and mcons are placed symmetric about x = PX/2.
30. **Latch-up spacing.** Magic's LU.3 found 1,296 places with p-diffusion 15 um or more from an
    n-tap: the switch pair sat 15.3 um from the VDD tap strip at the other end of the unit. Fix:
    an n-tap strip in each channel and one outside each ring row, tied to VDD at the right edge.
31. **Poly contacts too near p-diffusion.** Magic's licon.9 + psdm.5a found 2,106 poly contacts
    0.19-0.215 um from p-diffusion (rule 0.235 um; KLayout's deck does not check it). Fix: the unit
    pitch went from 4.8 to 4.9 um so that the VBP contact clears the source by 0.235 um, and the
    switch gates are contacted 0.24 um below their diffusion.
32. **IOUT's wiring over budget.** The first arrangement ran every line (IOUT, the dump and the 16
    gate lines) along a channel between two rows: the extraction gave IOUT 401 fF of wiring
    (signoff extract), against 0.25 pF for IOUT with its devices. Cause: every unit reached IOUT
    by a metal-1 stub of ~4.5 um through the channel, beside the gate stubs (140 fF to SW4-SW7),
    and IOUT's trunk lay 0.4 um from the dump's (121 fF to VSS). Fix: the channel holds IOUT and
    an n-tap strip alone (1.8 um high, stubs of 0.8 and 2.2 um); the dump and the gate lines run
    over the sources, reached by stubs that go up; IOUT's trunk is 2 um from the others and ends
    at its lowest line. Extracted wiring 160 fF; with the devices, 215 fF on IOUT with every
    output switch off (AC at 1 MHz, tt, extracted netlist).
33. **The gate lines kicked VBP.** With the dump and gate lines on metal 2 straight over the
    sources' poly, array_sweep at tt (extracted) read DNL 1.22 LSB, INL 1.20 LSB and
    static_check_uv 4,723: after the major carry the level sat 4.7 mV low and was still rising
    100 ns later. Cause: the lines coupled to the VBP poly with unequal capacitances (SW7 70 fF,
    SWB7 104 fF in the extraction), so each code step left a net charge on VBP, which the
    reference restores over ~1 us (items 5 and 6). Fix: an li sheet on VDD over each source's
    gate, under the lines: SW7 2.1 fF and SWB7 3.9 fF to VBP; DNL 0.020 LSB and static_check_uv
    84 (array_sweep, tt, extracted).
34. **Settling on the extracted array.** settle at ss_cold with the extracted array in place of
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
    imbalance offsets part of some other kick on VBC, not traced further. That left 0.52 LSB
    against 0.5 on the first cut's sample-and-hold and replica; with items 35 and 36 the
    extracted array reads 0.36 LSB (settle, ss_cold).
    Leaving out the gate lines' capacitors took 0.15 LSB off the first drawing's figure: they
    carry up to 0.64 pF (SW7, SWB7) where tdac_core estimated 0.28 pF, so tdac_drv's edges are
    slower than the schematic assumed.

## Settling

35. **Settling: the node's capacitance, not only the bias kick.** settle read 0.44 LSB at ss_cold
   (0 -> 255; 255 -> 0 0.004 LSB, since a bias error does not show at code 0). Taken apart on the
   schematic at ss_cold, trim 3, with exploratory decks beside the bench (VBP held by 1 uF, an
   AC probe on the DAC node): 1.15 mV of the 1.71 mV was the sample phase's own RC, 0.55 mV the
   bias. The DAC node carries 0.88 pF at code 255 against 0.16 pF at code 0: each on unit's
   common node (cascode drain, both switch sources, the on switch's channel, ~2.8 fF) rides on
   IOUT, against the plan's 0.4 pF for C_node. C_H's old level shares with that node when the
   switch closes (a ~0.35 V dip at 0 -> 255) and recovers with tau ~ R_L (C_node + C_H), ~16 ns.
   Fix: C_H at the low end of its window, 15 x 15 um (0.46 pF): 0.345 LSB. A 1/1 cascode (-0.11 pF
   on the node) gave 0.32 LSB and was not taken (a unit change for 0.03 LSB).
36. **The VBP kick came from a replica that tracked temperature the wrong way.** With the VBP
   path held the error fell from 0.345 to 0.21 LSB; 40 pF more on VBP bought only 0.04 LSB, a 2/2
   or 2/1.5 cascode (less swing on the source drains, but less source margin) 0.01 LSB. Cause: the
   replica, one strong-inversion lvt diode (0.42/2.05), set the sources' Vsd to Vsg(MR) -
   Vsg(cascode), which grows ~0.1 V from -40 to 85 C: the sources sat 0.16 V above Vdsat when cold,
   where their gate-drain capacitance was 4.4 fF, and a full-scale step's 3.9 mV on the 255 source
   drains pushed 0.06 mV onto VBP, which relaxes over ~1 us; hot, the cascode kept only 0.077 V
   (bias operating points at code 255, ss, 1.62 V, trim 3). Fix: VBC = VDD - I_R R - Vsg(MR) with
   MR three unit cascodes at the unit's current density: the sources sit at I_R R = 0.34 V at
   every temperature. Source margin cold 0.22 V (Cgd 2.2 fF), cascode margin hot 0.094 V; VBP's
   kick 0.036 mV; settle 0.286 LSB (settle, ss_cold, schematic). The price: res low shrinks I_R R,
   and at ff_hot the sources keep 0.11 V (budget 0.06 V), where the kick grows: whole at ff_hot
   0.30 -> 0.44 LSB (limit 1.0; runs/settle.md). Mixes of a shorter diode and a smaller
   resistor (0.42/1.5 with 60 um, 0.42/1.8 with 40 um) left the cold Cgd at 2.7-3.5 fF.

## Test logic (rtl/tdac_ctrl.sv, flow/)

37. **The flow's slow corner was not the slowest.** The first flow run timed ss 100 C 1.60 V as
   its slow corner and met setup by 0.09 ns. OpenSTA on the same routed netlist with ss -40 C
   1.60 V gave -0.21 ns: at 1.60 V the kit's cells are slower cold than hot. Fix: the slow
   corner is ss -40 C 1.60 V, the specification's ss_cold (flow/config.mk); setup 0.12 ns there
   and 0.33 ns at ss 100 C on the re-routed logic (runs/flow.md).

## Trim rows under mismatch (runs/trim.md)

38. **Attempt 2 at the trim rows: larger removable diode units.** Item 23's carries came, on
    paper, mostly from the diode's removable units, so XR1..XR3 became two 5.4/6.1-over-4/19
    halves in parallel (4.5 times a unit's source area, 0.41% against 0.89% spread). Bench trim,
    tt, 10 dies (build/a2): largest step 2.497-2.544% (8 of 10 over), g(0) 3 over, g(15) 3 under;
    the carries into bit 2 fell only from 0.054-0.059% to 0.048-0.053% sigma and into bit 3 not
    at all (0.039, 0.042%); die by die the carries into bit 2 follow the NMOS draws, which the
    change kept (correlation 0.8 between the two runs). On the way: removable units of two
    4/12 + 4.28/12 stacks tilted the nominal steps (step 0->1 2.503%), since a stack's share of a
    unit falls 0.6% as VBP moves over the codes; a short wide top over a long source tracks within
    0.03%.
39. **Attempt 3: attempt 2 with every NMOS unit at four times the area** (two 4/16 in series). Same
    10 dies (build/a3): largest step 2.494-2.539% (6 of 10 over), g(0) 5 over, g(15) 2 under;
    bit 0's steps 0.010% sigma, the carries 0.015-0.038%. Full scale kept 0.37% sigma, which
    tdac_load's own 0.35% sets: the span rows do not move with the trim's sizes, and the step row
    would need 8-20 times attempt 3's areas. Not mended: the rows need a decision (runs/trim.md).
40. **The 30-die sweep read the array's schematic.** The CI run of the earlier try (exit 2, 3399 s)
    failed dnl and inl: the rows are about tdac_array, which has its layout key, and bench sweep
    included the array's schematic itself to save time, so signoff judged them unmeasured. Cause:
    the extracted array was taken to cost ~11.5 min a die (a figure through tdac_drv on a loaded
    machine). Fix: sweep lists tdac_array and reads its extraction; with the gates from the bench's
    tables a die takes ~4.4 min (runs/benches.md), and CI ends in ~60 minutes (runs/ci.md).
41. **The sweep's time: a pseudo-transient continuation in place of a time response.** Item 21's
    stepped transient spent ~35 timesteps and ~100 Newton iterations a code (9,270 timesteps,
    26,407 iterations, 183 s at tt with nothing beside it): after every edge ngspice restarts
    its timestep from a tenth of the next interval and doubles it at most each step, and the
    node's real settling (~10 ns with an overshoot, the LSB unit's common node) needs ~90 ns of
    it. The 100 ns reading was also 52 uV short of the operating point at full scale (a slow
    tail). Attempts (tt, no mismatch, extracted array; runs/sweep.md): relaxed truncation
    error alone (trtol 50: 134 s; 1000: 103 s, the same readings), a 50 ns step limit (0.23 mV
    off), 30 ns holds (0.51 mV off), and a code ramp without corners (1.5-3.8 mV off: readings
    fell between timesteps). Fix: backward Euler (maxord 1) with truncation-error control off
    and steps of up to 1 us, each code held 4 us: every step damps the node's modes by ~100 and
    the bias lines' by several, so each code reaches its DC solution rather than following it in
    time. The code rises as a ramp with a corner at every whole code, so a timestep falls on
    each reading, and the gates move in the first tenth of the code: 1,797 timesteps, 5,848
    iterations, 37 s (static_check_uv 0.77 uV at tt, 0.95 uV ss_cold, 0.36 uV ff_hot; 20 codes
    against their own operating points within 0.8 uV). Through tdac_drv (array_sweep) the
    drivers' flips inside a 1 us step cost ~14 Newton iterations a timestep; a 10 ns code step
    in real time, read just before the next one, brings it to ~14,000 iterations (~2 min a run).

## The held level's margin (design-review findings I, O, R, T)

42. **The DAC node carried every on unit (finding I).** settle_hot_lowv read 0.816 LSB at ss,
    85 C, 1.62 V on the drawn array after five attempts at the edges (runs/settle.md). Cause: each
    unit had its own cascode and switch pair, so every on unit put its common node, cascode drain
    and switch channel on IOUT (~4 fF each): 0.88-1.06 pF at code 255 against 0.16 pF at code 0,
    and the sample phase shared ~86 LSB between C_H and the node and recovered with tau 19-25 ns.
    Fix: the 255 unit sources stay separate instances, common-centroid, their drains on a line a
    bit; each bit has one cascode (2^k fingers of the replica's lvt 2/1) and one switch pair
    sized for its current (spice/tdac_array.sp). A weak dump switch (1/36 of 0.42 um a unit
    source) holds the common node dumped within 0.01-0.1 V of where the output switch holds it on
    at full scale, so a full-scale step barely moves it and the bias lines' tail stays small.
    C_node at code 255 fell to 0.31-0.55 pF on the schematic; with the first S/H, settle at the
    hot crossing read 0.095 LSB (schematic) and 0.150 LSB (drawn array). Variants in
    runs/settle.md: 8/1 cascode fingers moved ~30 mV of headroom from the sources to the
    cascodes; half the output switch's width left 0.077 V of cascode margin at the hot crossing
    against 0.086; a dump switch as strong as a quarter of the output switch left the tail at
    0.39-0.44 LSB at ff, 85 C, 1.62 V.
43. **Metal beside the fingers loaded the common node.** On the first drawing of item 42 every
    source and drain strip of the bit cells had a full-length metal-1 strip and the cascode's x
    and c straps ran 0.53 um apart: the extraction gave c7 69 fF of wiring (34 fF to x7, 20 fF
    to VBC) and IOUT 23 fF. Fix: metal 1 only at each strip's via, the straps ~1 um apart, the
    switch rows' c strap over the switches alone: c7 44 fF, IOUT 15 fF (the old drawing: IOUT
    167 fF); settle at the hot crossing 0.163 -> 0.150 LSB (runs/layout.md).
44. **The whole bench read its last code with the switch closed.** The first run on the new
    array read 0.65 LSB (tt) and 1.01 LSB (ff_hot) off the line, against 0.177 and 0.357 before.
    Cause, in part: the bench's waveforms give PHI a fall at the start of each code's update, and
    the last code is read in the update after it, which had none: the switch stayed closed and
    that reading was the node itself, 3 mV above the other code-0 readings once the pedestal at
    0 V had grown (item 45). Fix: PHI falls at the start of that update too (benches/whole.py).
45. **The pedestal moved with the DAC node (finding T).** The half-size dummies cancel the even
    charge split that the old deck's 1 kOhm source gave. Behind 10 kOhm the node (0.05 pF at code
    0 on the new array, up to 1 pF) sits beside C_H while the gate turns off, and the split
    follows their ratio: 0.62-0.86 mV on the core with the old array (sh_pedestal, now the core
    itself), 2.0 mV (tt) and 3.6 mV (ff_hot) with the S/H alone behind a 0.1 pF node (a scratch
    deck, not committed), and the whole bench's code 0 3 mV low on the new array. Tried: dummies
    3/4 of the device (+4.5 mV), a capacitor straight on IN (moves with the node: 0.68 mV), 4 x
    faster gate drivers (1.6 mV). Fix: the gate opens between C_H and an equal MiM C_M fed from
    IN through 1 kOhm, which hides the node for the ~0.1 ns the gate takes to open, so the split
    is even whatever the node is; the pfet dummy 3.9 um for the extra capacitance on OUT
    (runs/pedestal.md).
46. **C_M cost settling.** C_M rides on the node through 1 kOhm, so the sample phase recovers
    with tau ~ R_L (C_node + C_M + C_H): with C_H = C_M = 15 x 15 um settle at the hot crossing
    read 0.69 LSB (schematic array), 13.5 um 0.33 (schematic) and 0.45 (drawn), 12.5 um 0.28
    (drawn). Smaller MiMs shorten the time that the 1 kOhm hides the node: 12 um with 4 um
    dummies left -0.72 mV at 1 V at ff_hot. Kept: 12.5 um (0.32 pF) with the 3.9 um pfet dummy,
    0.08-0.21 mV at the three corners (runs/pedestal.md, last section).
47. **The code-0 held level (finding O), taken apart.** On the old S/H at tt: the pedestal at 0 V
    -0.44 to -0.66 mV (-0.80 to -0.86 at ff_hot); the comparator pair's gate +0.02 to +0.09 mV in
    the hold phase (its drain and source settle after VHOLD falls and reach the gate through Cgd
    and Cgs; without that gate the hold moves 0.004 mV); the drivers' edges and the node's step
    through the open gate under 0.004 mV; PHI's coupling a -9 to -13 mV spike that the dummies
    take back within 1 ns. Together -0.36 to -0.58 mV against whole's -0.33 to -0.41 mV. With
    item 45 the pedestal at 0 V is under 0.04 mV (ped_code0_mv at each corner).
48. **The C_node probe's operating point failed.** settle's new AC probe of the DAC node failed
    with "source stepping failed" at code 255 with the switch open on the S/H of item 45. Cause:
    with the switch open only leakage defines VHOLD (design-review finding E's kind of node).
    Fix: VHOLD is held at its own level through 1 GOhm for the probe's operating points only
    (30,000 times C_H's admittance at 10 MHz; open in the transient).
49. **`make` stopped on a fresh clone (finding R).** The main target built the logic but not the
    array's layout, which every bench that lists the array needs since it got its layout key; CI
    runs only `make test`, whose signoff step did build it. Fix: every target that simulates
    depends on the logic and on every layout/<block>.py's GDS (a pattern rule), and
    tests/test_make.py dry-runs each target from a copy of the tracked files alone.
50. **Newton iterations on the drawn array's extraction.** After item 42's drawing the model
    bench's segments took 8-15 minutes each (2-2.5 before) and the segment of codes 0-31 ran into
    its 15-minute time-out. A segment of 8 codes (runs/benches.md, last section) took 100-120 s
    with the extraction against 14 s with the schematic and 23 s with the extraction's capacitors
    left out: ~21,000 Newton iterations against ~3,700 for as many timepoints. Taking the
    extraction apart, it took both the capacitance from VBC to VDD and the switch gates' (SWk,
    SWBk) coupling to VBC, at any value (a tenth and ten times both gave the same time); the same
    capacitance to VSS did not; gmin, chgtol, reltol, maxord 1, a 1 ns step limit, trapezoidal
    integration and the Sparse solver did not help. Fixes: the benches feed VDD through the
    platform's grid (0.5 Ohm, 2 nF) in place of an ideal source on the node, which cured codes
    31-38; an n-tap strip between the switch rows and the cascodes (layout/tdac_array.py), which
    cut the switch gates' coupling to VBC to a third (bit 7: 0.18 -> 0.06 fF) and did not cure
    it; and transients converge branch currents to 100 pA in place of 1 pA (abstol), which cured
    every code range tried (codes 0-7: over 250 s -> 26 s; 96-103: 256 -> 43 s) and moved the
    held levels by at most 8 uV (0.002 LSB). The model bench now takes 3 min 54 s (8 processes).
    Not traced to a circuit cause.
51. **Open: a receiver's latch kicks VHOLD past its row (finding J).** Bench kick puts two
    StrongARM latches (4 um input pairs, 201 MHz) on VHOLD: 1.82 / 1.33 / 2.87 LSB at tt /
    ss_cold / ff_hot against 0.25 (CI of 78ba96c). Cause: each decision puts 3.2-5.6 fC on
    VHOLD, and about half of q/C stays; 0.25 LSB would need ~3.4 pF on VHOLD, while settling
    allows ~0.3 pF (item 46). Attempts: C_H 0.46 pF (0.85-1.82 LSB), 0.32 pF (as above), 0.82 pF
    (1.11 LSB at ff_hot, settling 4.46 LSB at the hot crossing). Not mended in tdac: the row is
    listed, and the datasheet limits a receiver's kick-back to 0.25 fC a decision (a buffer or
    preamplifier before its latch). The bench's own first-cut failures (a PMOS latch stuck on one
    answer, RX moved by the kick through 1 kOhm, trtol 25 breaking decisions) are in runs/kick.md.

## The model on steps (design-review finding U)

52. **The model's node was one capacitance, and its agreement row ran only the ramp.** The
    model took C_node at code 128 for every code, and model.max_err_lsb runs codes 0..255 in
    order, where each sample phase starts one LSB from its level: C_node, C_H or R_on zeroed or
    doubled left the row near 0.10 LSB. Fix: bench model_steps runs whole's codes (full scale,
    the major carries) through model and transistors (runs/model_steps.md), and the node's
    capacitance follows the code. The array's AC probe showed that neither a line in the units
    on (largest residual 0.11 pF at tt) nor per-bit terms hold (C(127) + C(128) - C(0) = 0.46 pF
    against C(255) = 0.81 pF): an on bit's switch hides its common node near saturation (bit 7
    at code 128: 0.16 V across it) and puts it on IOUT in triode (21 mV at 255). The law is a
    table of the units on, knots every 32 and at 255, linear between (within 10.5 fF at the
    codes checked).
53. **The model's step split the node and C_H.** While sampling, each 50 ps step moved the node
    with VHOLD held, then VHOLD with the node held. Where R_on C_H is near or under the step the
    two trade charge wrongly: a 0 -> 255 step with R_on 10 Ohm, C_H 2 pF and C_node 1 pF left
    0.160 V against the closed form's 0.0237 V (0.3% off at R_on 3 kOhm). Fix: while sampling
    the node and C_H advance together, by the two modes of their network (exact for a step in
    which code and PHI stand); tests/test_model_sv.py holds it to the closed form.
54. **Open: the model's node follows the code, the transistors' follows the level.** After
    0 -> 255 the model leaves -0.063 LSB at ss_cold (-0.018 at tt) against the transistors'
    +0.003 (-0.001): it takes the settled level's C_node (0.84 pF) for the whole sample phase,
    while the node recovers from ~0.3 V below it, where the switches are less deep in triode
    and C_node is lower (0.46-0.51 pF at codes 160-192 at ss_cold). With
    C(128)'s value at every knot the model leaves -0.004 LSB. It is the largest update at
    ss_cold (0.081 LSB against the row's 0.25, a stretch row there). A law in the node's
    present level and the units on (each on unit's share of C_node at the level the node stands
    at) would follow it; not built.

## The sweep's cost (design-review finding P3)

55. **The sweep's cost a die, not halved.** Seen: 91 sweep dies took ~95 of CI's 203
    core-minutes (runs/ci.md); on one die at tt (runs/sweep.md, last section) every operating point
    spent ~100 Newton iterations on a direct attempt that fails and ~300 in dynamic gmin stepping
    with ngspice's factor of 10 (~1,800 of the die's ~8,400 iterations), and the transient ~23 a
    code. The code-0 term of static_check_uv compared the transient's operating point at t = 0 with
    a second operating point at code 0, the same computation, so it could not fail. Fix: every
    operating point of the session goes straight to gmin stepping with a factor of 3 (noopiter,
    gminfactor=3: ~110-260 iterations, every node but the leakage-held VHOLD and its comparator
    within 0.2 nV, the same trim codes); the transient converges branch currents to 100 pA
    (TRAN_ABSTOL, as every other transient: -6% iterations); after 255 the sweep steps back to
    code 0 and that reading is checked against the transient's own operating point. 8-18% less a
    die (tt 14.4 -> 11.8 s side by side), the levels within 0.08 uV (array_sweep 0.37 uV). Cause of
    what is left: a bit flip costs ~9 Newton iterations above the two that any step needs, and VBC
    recovers with tau ~0.7-1.4 us from the kick of every carry (at ff_hot near full scale of every
    flip), so a code keeps its 4 us in 7 steps. Not taken (each measured): holds of 2.5 us where no
    bit above 3 flips (-17% of the transient, 2-4.5 uV off operating points at ff_hot); a DC sweep
    with ngspice's HSPICE flag turned off behind the kit's mode (-19% at tt, but reltol 1e-6 for
    Newton's tolerance and 56 points in gmin stepping at ss_cold, 53 with VHOLD on a diagnostic
    1 GOhm); one-step switch swaps in 10 us steps (more exact, but 103 rejected steps at ss_cold);
    device bypass (a false operating point, 1.56 V at code 0). Open: signoff/pending, ci-time.

## The other benches' cost (design-review finding P3)

56. **The whole bench read ATEST before it had settled.** The tester's reading, 2.5 us after
    TEST_EN rose in the transient, was 1.8 uV (tt), 6.4 uV (ss_cold) and 2.5 uV (ff_hot) below
    ATEST's DC level, still rising ~10 nV/ns (bench whole, runs/benches.md, 2026-12-23): the
    array's jump from code 0 to 255 at TEST_EN's edge kicks the bias lines, whose tail outlasts
    the pad's ~0.13 us. The trim codes were not moved (0.0006% of V8 at most). Fix: TEST_EN and
    RST_N high from t = 0, so the operating point (with the counter's initial condition) is the
    tester's DC reading; a 100 ns transient from it shows the counter at 255 on its rails, PHI
    and MUXEN high and ATEST within 1 uV, and gives the reading. It now equals the other
    benches' replay through the core's pins within 2 nV at the three corners, and the bench
    takes 11-18% less CPU with its other figures bit-identical.

## The drawn array's n-tap implant (layout/tdac_array.py)

57. **nsdm stopped flush with the n-tap at the array's ends (nsd.5a).** The unit draws its VDD
    tap strip and its nsdm over the same x range, its own frame, so the nine strips that the unit
    rows share ran to the array's left and right edges with no nsdm beyond the tap: 18 places
    where the rule asks 0.125 um. signoff's DRC passes the drawing either way, and the kit's
    KLayout deck, run by hand with its front-end, back-end and off-grid groups on, has no rule of
    that name and gives 0 items before and after. Fix: the unit's nsdm runs 0.125 um past its
    frame on both sides, so each strip's runs 0.125 um past both ends of the array (runs/layout.md,
    last section). The extracted netlist is byte-identical, so no figure moved.
