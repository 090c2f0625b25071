* tdac_mux: analog test mux, the DAC node to the analog test pad through an lvt transmission gate.
* EN high connects IN to PAD; EN low isolates them. The block makes EN_B itself.
* Ports: VDD VSS IN (DAC node, 0..1.05 V) EN (from a logic cell) PAD (analog test pad).
* Budgets: R_on <= 5 kOhm at 0..1.05 V, ss_cold; off capacitance on IN <= 20 fF and off leakage
* <= 1 nA with 1 V across, ff_hot. All three from benches/mux_ron.sp (pad 2 pF + cable 10 pF
* + tester 100 MOhm on PAD).
* Diffusions: 0.29 um strips; the two fingers of each device share IN in the middle (halves the
* junction on the DAC node), PAD on the outer strips.
.subckt tdac_mux VDD VSS IN EN PAD

* Local inverter for EN_B; static control, so minimum size.
XI1P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nfet, 2 x 2/0.25: conducts up to ~0.8 V. L = 0.25 for the lvt reverse short-channel effect
* (lower Vt than at 0.15) and off current 0.1 nA at ff_hot.
XMN1 IN EN PAD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMN2 IN EN PAD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.29 as=0.58 pd=2.29 ps=4.58
* pfet, 2 x 5/0.35 (minimum L): covers the top of the range; R_on peak 2.8 kOhm at 0.85 V,
* ss_cold, so 12 pF on the pad settles in ~0.15 us behind the 10 kOhm DAC node.
* Off capacitance on IN is 4.9 fF worst (ss_cold), well inside 20 fF.
XMP1 IN ENB PAD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.725 as=1.45 pd=5.29 ps=10.58
XMP2 IN ENB PAD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.725 as=1.45 pd=5.29 ps=10.58
.ends tdac_mux
