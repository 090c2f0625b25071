tdac: design review table
=========================

One row for each finding of the reviews of tdac: the review of the plan (R1-R9), the second review
of the plan (cases 1-2), the review of the first cut (A-H), and of the review of the built
specification and its second reading the findings taken up so far (I, J, O, R, T, U; the others are
listed in signoff/pending), and P3 of the review of the first 10-bit plan, which holds for tdac too. Each row names the run or test that
covers the finding and its result. Every figure says whether it comes from the schematic or the
extracted array, and names its run: (sim) is a ``signoff sim`` run made while building
(runs/benches.md), (CI) the signoff run of CI (runs/ci.md; build/signoff/tdac/spec/table.md).

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 40 35

   * - #
     - Finding
     - Run or test
     - Result
   * - R1
     - transmission gates' dead band
     - bench sh_ron: R_on of tdac_sh at 0-1.05 V in 0.05 V steps, ss_cold (project row sh_ron,
       <= 5 kOhm); settle steps to and from code 228, where R_on peaks
     - 3.86 kOhm at 0.90 V (schematic, sim); settle 0.14 LSB for 0 -> 228 at ss_cold (extracted array,
       sim). Met.
   * - R2
     - headroom and bias at 1.62 V
     - sweep prints v_vbp, v_vbc at code 255, every corner; the bias deck prints the MSB unit's
       source and cascode Vds - Vdsat and its common node over IOUT; the ss/85 C/1.62 V crossing
     - tt: source margin 0.17 V, cascode 0.36 V (bias deck, schematic, sim). ss/85 C/1.62 V on the
       trimmed die: cascode 0.094 V, source 0.20 V (rows headroom_hot_lowv and headroom_tester,
       schematic, sim); the crossings in runs/crossings.md.
   * - R3
     - every bench replays the trim
     - sweep, fs, settle, droop, whole and trim replay the tester on their own die in one ngspice
       session (benches/tdac_bench.py; whole through the logic's test mode) and print trim_code;
       whole prints v_iout_255 and msb_cas_vsd (on the drawn array through the MSB unit's labels)
     - done for all benches
   * - R4
     - trim law and pick
     - tests/test_trim.py (R/R_tt = 0.85, 1.0, 1.14 pick 15, 8, 3; garbled readings fail); bench
       trim (every code through tdac_core, project rows trim_*); fs at ss, tt, ff and three
       supplies
     - law steps 2.461-2.488%, g(0) = 0.819, g(15) = 1.182, prediction within 0.025% of every
       code (schematic, sim, tt). Met.
   * - R5
     - droop bench and the dead-PMOS fault
     - bench droop: VHOLD from PHI fall + 5 ns to + 205 ns while the node steps full scale both
       ways, ff_hot; fault dead_pmos_half (tests/faults/) aimed at spec:droop
     - 0.019 LSB (schematic, sim); the fault is caught (CI)
   * - R6
     - C_H window and leakage
     - C_H = 15 x 15 um cap_mim_m3_1 (0.46 pF, the low end of the window, for settling: finding D):
       0.48 pF on OUT at tt, 0.54 at ss_cold (cap high), 0.43 at ff_hot (cap low) (sh_leak's
       cout_pf); settle at ss_cold, droop at ff_hot; sh_leak <= 1 nA at ff_hot
     - droop 0.019 LSB at ff_hot, leakage 0.11 nA, pedestal 0.10 mV at tt (schematic, sim); settle:
       see finding D
   * - R7
     - CI time
     - each bench timed once with signoff sim (runs/benches.md); .ci/run prints its wall time;
       the model's transistor run in 8 single-thread segments of 32 codes (benches/model.py)
     - CI 1267-1391 s, 145-154 core-minutes on 8 cores (runs/ci.md, commits 1d75cce, f74718d
       and b346b9e): wall time inside the budget, core-minutes at its limit; see finding A
   * - R8
     - ATEST on the DAC node
     - no ATEST_EN pin: MUXEN = TEST_EN in rtl/tdac_ctrl.sv; ctrl_smoke checks MUXEN low in
       normal mode; whole runs with test mode off; mux off capacitance on IN (mux_cin)
     - ctrl_errors 0 (schematic, three corners); 4.9 fF off (schematic); the logic bench
       (benches/logic_tb.sv) checks MUXEN low in normal mode: 0 failures of 1213 checks (RTL, CI
       of 142d1dc)
   * - R9
     - small omissions
     - output conductance enters the model through bit currents at two DAC-node voltages
       (benches/model.py, g_bit in model/tdac_model.sv); IREF source with 100 MOhm to VSS, v_iref
       printed by every bench, fs at 1.62 and 1.98 V; lone-max figures printed as magnitudes
     - model against the transistors 0.103 LSB at every code, tt (model against the extracted
       array, CI of 142d1dc); v_iref printed at the run's corner

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - Case
     - Finding
     - Run or test
     - Result
   * - 1
     - no bench checks the 16 trim codes, so a crossed trim bit passes
     - bench trim drives TRIM through tdac_core at all 16 codes; project rows trim_span_low,
       trim_span_high, trim_step, trim_prediction
     - held for the plan; fixed: see R4 (schematic, sim)
   * - 2
     - a 50 kOhm mux is too slow for a 500 kHz TCLK
     - mux budget set to R_on <= 5 kOhm (project row mux_ron)
     - held for the plan; fixed: 2.78 kOhm at 0.85 V, ss_cold (schematic, sim)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 40 35

   * - #
     - Finding
     - Run or test
     - Result
   * - A
     - CI near its time; would not finish on 2 cores once the array is extracted
     - the sweep's method (doc/failures.md, items 20-21; runs/benches.md: each bench's time and peak
       memory, and CI's core-minutes by bench); CI on a fresh clone (runs/ci.md)
     - wall time met, core-minutes at the limit: the sweep is a pseudo-transient continuation
       (doc/failures.md, item 41; runs/sweep.md), ~37 s a die at tt on the extracted array (was
       ~4.4 min), within 1 uV of operating points; every session solves with KLU; array_sweep runs
       through tdac_drv. Three CI runs of the same circuits on a fresh clone, 8 cores: 1267-1391 s,
       145, 154 and 149 core-minutes (runs/ci.md, commits 1d75cce, f74718d, b346b9e), against 30
       minutes and 150 core-minutes (signoff/pending: ci-time)
   * - B
     - full scale checked at three load values only
     - project row fs_iref_scan: IREF 0.85-1.15 x 10 uA in 63 steps of 0.489% (a fifth of a trim
       step is 0.5%), each point replayed and trimmed as the tester trims, held level from a 5 MHz
       transient (benches/fs_scan.py, tt, three parts side by side); tools/trim.py takes the
       ATEST-to-held offset from tools/atest_offset.toml, written by ``make atest-offset`` from
       bench atest_offset (tt, trim 8), and row atest_offset_record holds a fresh run to it
       within 50 uV
     - worst abs(fs_err) 1.13% at IREF x 0.923, trim 11, against 1.5% (schematic, sim, before the
       replica of finding D); CI's figure on the extracted array: runs/ci.md. Offset 1.04 mV on
       the extracted array (atest_offset, sim)
   * - C
     - trim steps never see mismatch
     - NMOS input, fixed legs and trim legs built of separate unit instances (spice/tdac_ref.sp);
       rows trim_span_low, trim_span_high, trim_step and trim_prediction on 10 fixed-seed dies at
       tt (bench trim)
     - prediction met on every die (0.05-0.14%); the largest step (2.49-2.60%), g(0) (0.815-0.824)
       and g(15) (1.176-1.187) miss on some of the 10 dies (schematic, sim): the three limits leave
       a step 0.04% of room against 0.01-0.06% sigma. Listed with the analysis and one attempt
       (signoff/pending; doc/failures.md, item 23)
   * - D
     - settling has 12% margin on the schematic
     - settle at ss_cold taken apart (runs/settle.md: ten attempts, exploratory decks beside the
       bench); C_H 15 x 15 um; the cascode replica rebuilt so the sources' margin is flat over
       temperature (doc/failures.md, settling notes); settle on the extracted array at ss_cold
     - 0.44 -> 0.29 LSB on the schematic array, 0.36 LSB on the extracted array (settle, ss_cold,
       sim); the node's RC, not only the kick, was the larger part. The hot crossing (ss, 85 C,
       1.62 V) misses: 0.82 LSB extracted, listed (runs/settle.md)
   * - E
     - no operating point converges without gmin stepping
     - standalone decks: the replica branch's three devices, then tdac_ref alone, then the whole core,
       with and without nodesets, under every solver option (doc/failures.md, item 20); a
       two-process DC sweep from nodesets (runs/benches.md)
     - open in part. Found (item 20 h): in the kit's HSPICE mode (ngbehavior=hsa, set by the
       sessions as by signoff) a .dc solves every point from ngspice's initial guess, which is why
       "every later .dc point falls back" and why 40-80% of the extracted array's code steps did
       (item 20 g); a null-source DC sweep costs exactly an operating point's iterations a point.
       Open: Newton from that guess does not converge in 1,000 iterations on array and load at tt,
       erratically with the blocks present; gmin stepping finds the solution. Operating points now
       go straight to gmin stepping at a factor of 3 (tdac_bench.OP_OPTIONS: ~3 times fewer
       iterations, nodes within 0.2 nV; items 55, 56); the sweep stays a pseudo-transient
       continuation (item 41). Listed (signoff/pending: review-E)
   * - F
     - review table not where the specification puts it
     - this file, doc/design_review.rst; doc/ is the one documentation folder (failures note
       included)
     - done
   * - G
     - ``make crossings`` named but has no target
     - ``make crossings`` runs crossings/tdac_crossings.toml (six crossings, its own corners,
       outside signoff/ so CI does not run it); results in runs/crossings.md
     - run once (runs/crossings.md): headroom at ss, 85 C, 1.62 V settled and kept as rows
       headroom_hot_lowv and headroom_tester; settling missed at that crossing, kept as row
       settle_hot_lowv and listed
   * - H
     - every transient keeps every vector in memory
     - benches save only the vectors their figures read (benches/session.py, benches/tdac_bench.py);
       each bench's peak memory in runs/benches.md
     - ~670 MB a run with the core (the kit's model subcircuits set that floor), whole 948 MB,
       array_sweep ~1.07 GB on the extracted array; the decks ctrl_smoke and sh_pedestal still
       keep every vector (343 and 110 MB)

Review of the built specification, and its second reading
---------------------------------------------------------

Figures: (CI) is the CI run of commit 78ba96c (runs/ci.md); (sim) a ``signoff sim`` run made
while building, named in the runs/ file cited. "drawn" is tdac_array from its extraction with the
other blocks as schematics (only the array is drawn).

.. list-table::
   :header-rows: 1
   :widths: 5 20 40 35

   * - #
     - Finding
     - Run or test
     - Result
   * - I
     - settling misses at the hot crossing; the DAC node 2.5 times its budget
     - the array rebuilt at the cause: 255 unit sources as separate instances, one cascode and
       switch pair a bit, a weak dump switch (spice/tdac_array.sp; doc/failures.md, items 42-43);
       drawn anew (layout/tdac_array.py); bench settle prints C_node at codes 0, 128 and 255;
       rows settle (ss_cold) and settle_hot_lowv (ss, 85 C, 1.62 V); variants at four crossings
       in runs/settle.md
     - settle_hot_lowv 0.274 LSB (was 0.816), settle 0.049 LSB (was 0.361), drawn, (CI); C_node
       at code 255 0.31-0.55 pF on the schematic without the S/H's C_M (was 0.88-1.06 pF), and
       0.43 / 0.48 / 1.03 pF at codes 0 / 128 / 255 at the hot crossing with C_M behind its 1 kOhm (drawn,
       CI). tdac_array.toml SIGNOFF PASS with the fault drain_to_dump (an MO7 finger's drain on
       the dump) caught by LVS (CI). Met
   * - J
     - no bench has the receiver's clocked latch
     - bench kick: two StrongARM latches (4 um input pairs) on VHOLD at 201 MHz, no phase relation
       to the update, clock running against stopped in one session; project row kick (<= 0.25
       LSB, tt, ss_cold, ff_hot); runs/kick.md
     - **unmet**: 1.82 / 1.33 / 2.87 LSB at tt / ss_cold / ff_hot (drawn, CI); 0.85-1.82 LSB with C_H 0.46 pF,
       1.11 LSB at ff_hot with 0.82 pF, which misses settling by 9 times (sim). The latch kicks
       3.2-5.6 fC a decision; 0.25 LSB would need ~3.4 pF on VHOLD. Listed after three attempts
       (signoff/pending); the datasheet limits a receiver's kick-back to 0.25 fC a decision
   * - O
     - the code-0 held level not traced
     - taken apart on the old S/H (runs/pedestal.md; doc/failures.md, item 47): pedestal at 0 V,
       the comparator pair's gate, the drivers' edges, PHI's coupling; bench sh_pedestal prints
       ped_code0_mv at three corners
     - the pedestal at 0 V was the cause (-0.44 to -0.86 mV of the -0.33 to -0.69 mV held);
       now ped_code0_mv +0.026 / +0.037 / -0.002 mV at tt / ss_cold / ff_hot (drawn, CI)
   * - R
     - ``make`` fails in a fresh clone
     - every target that simulates builds the logic and every drawn block's layout first
       (Makefile); tests/test_make.py dry-runs each target from the tracked files alone;
       ``make`` in a fresh clone with an empty HOME
     - ``make`` in a fresh clone of 78ba96c (the commit CI ran), empty HOME: exit 0 in 2 min 15 s,
       main_typ 0.071 LSB (drawn, sim); test_make passes (CI). Met
   * - T
     - the pedestal measured on a node the chip does not have
     - bench sh_pedestal now the core itself (the tester's trim replayed, eleven levels over
       0-1 V, the node as the drawn array makes it); row sh_pedestal at tt, ss_cold, ff_hot; the
       S/H opens its gate between C_H and an equal MiM fed through 1 kOhm (spice/tdac_sh.sp;
       doc/failures.md, items 45-46; runs/pedestal.md)
     - ped_max_mv 0.157 / 0.079 / 0.206 mV at tt / ss_cold / ff_hot, bow 0.218 mV at ff_hot (drawn, CI), against
       0.62-0.86 mV on the core before. Met
   * - U
     - the model's agreement row sees only 1-LSB steps
     - bench model_steps: whole's codes (full scale both ways, the major carries, 1-LSB steps)
       through the model and through tdac_core, the model's parameters from model.py's own
       parameter session; project row model_steps at tt (<= 0.25 LSB), a stretch row at ss_cold;
       the model's node capacitance a table of the units on from the array's AC probe; the fault
       bits_crossed aimed at model_steps; tests/test_model_sv.py: a 0 -> 255 step against the
       closed form within 10% (tau x 2 and C_H, C_node swapped shown to fail), the node's law
       followed code by code (doc/failures.md, items 52-54; runs/model_steps.md)
     - step_err_lsb 0.070 at tt, 0.081 at ss_cold (drawn, sim; the same 0.0699 / 0.0806 in the CI of
       2b79715, runs/ci.md); residue after 0 -> 255 model /
       transistors -0.018 / -0.001 LSB at tt, -0.063 / +0.003 at ss_cold; bits_crossed 63.8 LSB
       (row missed); model.max_err_lsb 0.0215 at tt. Met; the model's node follows the code, not
       the level (item 54, open)
   * - P3
     - CI's cost does not add up, and would not finish on 2 slow cores
     - a costed table of every run in runs/ci.md; ``.ci/run`` prints CI's CPU (bash's ``times``)
       scaled by a fixed yardstick, the sweep bench of acf6348 at tt alone, timed before and after
       the run; savings by method: the fault bits_crossed on the step bench model_steps, operating
       points straight to gmin stepping (sweep, trim, the model's parameters), the sweep's
       transient to 100 pA, whole's tester read from the test mode's operating point, ctrl_smoke's
       saves, droop's stop, the logic bench's model step (runs/sweep.md, runs/benches.md,
       runs/model_steps.md; doc/failures.md, items 55, 56)
     - CI of 2b79715: 12.0 minutes on 8 cores; 69.9 core-minutes with the yardstick at 21.8 / 20.0 s
       before / after: 120.3 where it takes 36 s (115-126 by either reading), against 120;
       78ba96c ~190 on the same scale. At the limit, listed (signoff/pending: ci-time). The sweep's
       91 dies are 46%, at ~23 Newton iterations a code whatever the method tried (item 55)
   * - DS
     - datasheet: trim screen, logic-delay conditions, power's content, power-up time
     - trim.py over readings; logic on the core's loads (runs/logic_delays.md); power-up, IREF's
       return (runs/powerup.md)
     - corrected; valid 10.0 us after power-up, 6.7 us after IREF returns (drawn array, one-off run)
   * - N5
     - tdac_array: nsdm flush with the unit rows' n-tap strips at the array's ends (nsd.5a)
     - a one-off KLayout enclosure script on the drawn array; the kit's KLayout deck; extraction
       compared with the parent's; ``signoff run signoff/tdac_array.toml --only drc,lvs``
       (runs/layout.md, last section; doc/failures.md, item 57)
     - 18 places, 0 after the fix; netlist byte-identical, so no figure moved. Met
