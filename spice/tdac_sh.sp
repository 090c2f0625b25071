* tdac_sh: sample-and-hold between the DAC node and the comparator's reference input.
* PHI high samples IN onto C_H through an lvt transmission gate; PHI low holds. The gate's IN side
* is M: a MiM equal to C_H, fed from IN through 1 kOhm, so the gate opens between two equal
* capacitors whatever the DAC node is, and half-size dummies on OUT, switched in antiphase, take
* back the half of its channel charge that lands on OUT. The block makes its own phases.
* Ports: VDD VSS IN (DAC node, 0..1.05 V) PHI (from a logic cell) OUT (VHOLD, to comparator gate).
* Budgets: R_on <= 5 kOhm at 0..1.05 V, ss_cold (benches/sh_ron.sp); leakage into OUT <= 1 nA
* with 1 V across, ff_hot (benches/sh_leak.sp); pedestal <= 0.5 mV at 0..1 V on the DAC node,
* every corner (benches/sh_pedestal.py). C_H 0.32 pF nominal, below the first plan's 0.45-0.6 pF
* window: see XCH.
* Diffusions: 0.29 um strips; the two fingers of each main device share OUT in the middle,
* so each finger carries half of that strip.
.subckt tdac_sh VDD VSS IN PHI OUT

* Phase chain. PHI falls: PHIB rises (main pfet off), PHIN falls (main nfet off), then DB rises
* (nfet dummy on) and DN falls (pfet dummy on). The dummies close after the switch opens, or they
* would draw their charge from M through the still-closed gate (see doc/failures.md).
* I1: drives both main pfet gates (~20 fF); 2/1 um for a sharp turn-off (a 1/0.5 um
* inverter left 0.24 mV of pedestal against 0.17 mV with 2 x 5 um pfets).
XI1P PHIB PHI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N PHIB PHI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* I2: drives both main nfet gates (~10 fF) and I3; same size as I1 so both edges match.
XI2P PHIN PHIB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N PHIN PHIB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* I3, I4: one stage each of delay for the dummies; minimum size, their loads are small.
XI3P DB PHIN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N DB PHIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI4P DN DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4N DN DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Main nfet, 2 x 2/0.25: carries the gate up to ~0.8 V. L = 0.25, not 0.15: the lvt device has
* a reverse short-channel effect, so 0.25 has the lower Vt (R_on peak 2.8 vs 3.3 kOhm with
* 2 x 5 um pfets) and 14x less off current at ff_hot (0.11 vs 1.5 nA for 2 x 2/0.15).
XMN1 M PHIN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.29 pd=4.58 ps=2.29
XMN2 M PHIN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.29 pd=4.58 ps=2.29
* Main pfet, 2 x 4/0.35 (minimum L): takes over above ~0.75 V where the nfet fades; sets the
* R_on peak with XRI in series, 4.30 kOhm at 0.85 V, ss_cold (2 x 3 um with XRI: 4.97 kOhm).
XMP1 M PHIB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=0.58 pd=8.58 ps=4.29
XMP2 M PHIB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=0.58 pd=8.58 ps=4.29
* Dummies: one finger each of the main device (half size), source and drain on OUT, gates in
* antiphase and late; they take back the half of the channel charge that the switch leaves on OUT.
* The pfet dummy is 3.9 um, not 4: OUT carries more than C_H (the dummies' own junctions, the
* comparator's gate), so a little less than half comes back (with 13.5 um MiMs, 4 um left
* -0.43 mV at 1 V at ff_hot, 3.9 um -0.08 mV, 3.8 um +0.39 mV at tt).
XDN OUT DB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP OUT DN OUT VDD sky130_fd_pr__pfet_01v8_lvt w=3.9 l=0.35 ad=1.131 as=1.131 pd=8.38 ps=8.38

* C_H: MiM 12.5 x 12.5 um, 0.32 pF; 0.31 pF on OUT in all at ff_hot (sh_leak's cout_pf).
* Settling sets the top: the sample phase recovers with tau ~ R_L (C_node + C_M + C_H), and at
* ss, 85 C, 1.62 V the residue is 0.28 LSB with 12.5 um, 0.45 with 13.5 um (settle, drawn
* array); the pedestal the bottom (0.72 mV at 1 V at ff_hot with 12 um and 4 um dummies: the
* 1 kOhm hides the node for less time). Droop (0.11 nA: 0.03 LSB over 200 ns at cap low) and
* kT/C (114 uV rms) lie below; a receiver's latch straight on OUT does not (1.3-2.9 LSB for a
* StrongARM with 4 um pairs, bench kick): its kick-back is limited in the datasheet instead.
XCH OUT VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
* C_M: the same MiM as C_H, so the channel charge splits in half at any edge speed. XRI: 1 kOhm
* (res_high_po, 278 Ohm of ends + 230 Ohm/um) hides the DAC node (0.1-1 pF) from M for the
* ~0.1 ns the gate takes to open (tau 0.32 ns); more would take R_on past 5 kOhm.
XRI IN M VSS sky130_fd_pr__res_high_po_1p41 l=3.13
XCM M VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
.ends tdac_sh
