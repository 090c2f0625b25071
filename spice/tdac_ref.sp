* tdac_ref: cascoded PMOS reference mirror with a 4-bit full-scale trim.
* Ports: VDD VSS IREF T0 T1 T2 T3 VBP VBC.
*   IREF: 10 uA into the pin. T3..T0: trim code k (static CMOS). VBP: gate of every unit source.
*   VBC: gate of every unit cascode.
* How: an NMOS input diode takes IREF; NMOS legs (74 + k leg units) sink from VBP, the drain of a
*   cascoded PMOS diode of (45 - k/2) array units. The unit current is the leg current over the
*   diode's unit count, so the gain law is g(k)/g(8) = (74 + k)/(90 - k): legs that add current
*   and diode width removed together make it near-geometric. Bit k adds 2^k leg units and removes
*   2^k half-units of diode. The law's centre (74 + k = 90 - k - 1 near k = 7.5) sits mid-range,
*   so the steps are flat (2.47-2.49%, g(15)/g(0) = 1.443); cascoded legs keep it the paper law.
* Budget: <= 30 uA from VDD with IREF; VBP and VBC >= 0.05 V inside what their drivers need; the
*   replica sets VBC so each unit source keeps Vds - Vdsat >= 0.06 V at full scale (0.11-0.22 V:
*   see XMR). Full scale moves <= 0.1% over VDD 1.62-1.98 V. No feedback loop, no start-up state: all
*   bias comes from IREF. Shown by benches/trim.py (the 16 codes), benches/fs.py and the
*   operating point that benches/sweep.py prints.
*
* Diode unit: the array's unit source and cascode (same sizes, same VBC), drain to D.
.subckt tdac_ref_unit VDD VBP VBC D
XMS x VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC D VBC x VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tdac_ref_unit
* Half unit: two sources in series give half the unit current from the same VBP. The lower one
* is 4.28 um wide, not 4, to make up for its body effect (its source sits above VDD - 0.3 V):
* 0.500 of a unit at tt, 0.495-0.504 at ss_cold and ff_hot (4 um gives 0.487).
.subckt tdac_ref_half VDD VBP VBC D
XMS1 y VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 x VBP y VDD sky130_fd_pr__pfet_01v8 w=4.28 l=12 ad=1.241 as=1.241 pd=9.14 ps=9.14
XMC D VBC x VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tdac_ref_half
* NMOS leg unit: nfet_01v8 2/16, ~0.19 uA. Drain D, gate G (the IREF node), source and body VSS.
* Every input unit and leg unit is its own instance, in nested pairs (n2 = 2 n1, ..., n64 = 2 n32)
* as the array's units are, so each has its own mismatch draw: an m= copy shares one draw, which
* would make an 8-unit trim leg as far off as one unit and hide what mismatch does to a trim step.
.subckt tdac_ref_n1 D G VSS
XM D G VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tdac_ref_n1
.subckt tdac_ref_n2 D G VSS
Xa D G VSS tdac_ref_n1
Xb D G VSS tdac_ref_n1
.ends tdac_ref_n2
.subckt tdac_ref_n4 D G VSS
Xa D G VSS tdac_ref_n2
Xb D G VSS tdac_ref_n2
.ends tdac_ref_n4
.subckt tdac_ref_n8 D G VSS
Xa D G VSS tdac_ref_n4
Xb D G VSS tdac_ref_n4
.ends tdac_ref_n8
.subckt tdac_ref_n16 D G VSS
Xa D G VSS tdac_ref_n8
Xb D G VSS tdac_ref_n8
.ends tdac_ref_n16
.subckt tdac_ref_n32 D G VSS
Xa D G VSS tdac_ref_n16
Xb D G VSS tdac_ref_n16
.ends tdac_ref_n32
.subckt tdac_ref_n64 D G VSS
Xa D G VSS tdac_ref_n32
Xb D G VSS tdac_ref_n32
.ends tdac_ref_n64
* Trim inverter for a static trim bit (minimum sizes: it only holds a switch gate).
.subckt tdac_ref_inv VDD VSS A Y
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tdac_ref_inv

.subckt tdac_ref VDD VSS IREF T0 T1 T2 T3 VBP VBC
* --- NMOS side: a self-cascode mirror. Leg unit: nfet_01v8 W/L = 2/16, ~0.19 uA (tdac_ref_n1),
* and every leg and the input are made of that one unit, so narrow-width effects cancel in the
* leg ratios.
* Matching: each unit of the input, the fixed legs and the trim legs is its own instance (nested
* pairs above), so each draws its own mismatch: a trim step is set by the units that toggle
* against the sum of the others. Under mismatch (bench trim, 10 dies, tt) a step moves 0.012%
* (bit 0) to 0.06% (bit 2's carry) sigma, full scale 0.3% sigma: runs/trim.md.
* The cascodes stay m= copies of one device: a cascode's Vt error moves its bottom unit's Vds by
* that error, ~1 mV, which moves the unit's current by ~0.01% (L = 16): far below the bottom
* units' own ~0.7%.
* Cascodes: every unit (input and legs) has its own nfet_01v8_lvt 8/4 on top, gate at IREF (the
* input's Vgs, ~0.64 V at tt). Same current per cascode, so the bottom units of the input and of
* every leg sit at the same Vds = V(IREF) - Vgs(cascode) = 0.20 V (ss_cold) to 0.22 V (ff_hot),
* above their Vdsat (0.09-0.13 V), whatever V(VBP) (0.42-0.77 V over the supply) does, so full
* scale does not follow VDD. 8/4: W/L = 2 keeps it in weak
* inversion (Vdsat ~0.04 V), so the legs stay saturated down to V(VBP) = 0.32 V (ss_cold, 1.62 V,
* k = 15); L = 4 for output resistance: the bottom Vds moves ~2 mV over V(VBP) 0.4-0.8 V, 0.03% of
* current (4/2: 0.07%, 2/1: 0.1%). lvt so the cascode's Vgs is well below the input's and leaves
* the bottom units 0.2 V. No extra current: the input cascode is diode-connected in the IREF path.
* Input: 50 units and a 2.6 um wide part (~1.3 units) that centre g(0) on 0.819 at tt, in the window
* 0.8176..0.82 where g(0) <= 0.82 and g(15) >= 1.18 both hold. Its cascode counts 51 units (0.6%
* more current per cascode than the legs' moves the bottom Vds by ~0.2 mV, < 0.01% of current).
XNI32 ni IREF VSS tdac_ref_n32
XNI16 ni IREF VSS tdac_ref_n16
XNI2 ni IREF VSS tdac_ref_n2
XMNJ ni IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=16 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMCI IREF IREF ni VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=51 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Fixed legs: 74 units and their cascodes.
XNF64 nf IREF VSS tdac_ref_n64
XNF8 nf IREF VSS tdac_ref_n8
XNF2 nf IREF VSS tdac_ref_n2
XMCF VBP IREF nf VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=74 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Trim legs: 1, 2, 4, 8 units, each with its cascodes, through an lvt switch at the top (gate at
* VDD when on: Vgs >= 1.3 V; ~1.6 uA drops < 5 mV, which the cascode takes up).
XN0 n0 IREF VSS tdac_ref_n1
XN1 n1 IREF VSS tdac_ref_n2
XN2 n2 IREF VSS tdac_ref_n4
XN3 n3 IREF VSS tdac_ref_n8
XMC0 s0 IREF n0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC1 s1 IREF n1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC2 s2 IREF n2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC3 s3 IREF n3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN0 VBP T0 s0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1 VBP T1 s1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 VBP T2 s2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3 VBP T3 s3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Replica sink: 6 leg units, ~1.2 uA through the VBC diode, cascoded like the legs so it does not
* follow V(VBC) (0.56-1.22 V). One m= device: its mismatch (~1.5% of 1.2 uA) moves VBC by <1 mV
* and no gain, so it needs no draw of its own per unit.
XMNR nr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCR VBC IREF nr VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- Cascode replica: VBC = VDD - I_R R - Vsg(MR), so each unit source sits at Vsd = I_R R
* (0.34 V at tt) whatever the temperature. MR is three of the unit's cascode (lvt 2/1) carrying
* the replica sink's 1.2 uA, the unit cascode's current density, with its source I_R R below VDD
* like the unit cascode's: the two Vsg cancel, body effect included. A flat Vsd keeps the sources
* well saturated when cold, where their gate-drain capacitance (the path by which a full-scale
* step's common-node swing kicks VBP) is 2.2 fF at a 0.22 V margin against 4.4 fF at 0.16 V with
* the single strong-inversion diode this replaces, and leaves the cascode more room when hot:
* source / cascode Vds - Vdsat at code 255 0.22 / 0.21 V at ss_cold, 0.20 / 0.094 V at ss, 85 C,
* 1.62 V (trim 3), 0.11 / 0.57 V at ff_hot, where res low shrinks I_R R (budget >= 0.06 V each).
* R: res_high_po, 0.35 um wide (the replica's accuracy is not a matching figure), 290 um, ~290 kOhm.
XRR VDD rs VSS sky130_fd_pr__res_high_po_0p35 l=290
XMR1 VBC VBC rs VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 VBC VBC rs VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3 VBC VBC rs VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- PMOS diode: 37 fixed units and a fixed half unit (37.5), then removable 0.5, 1, 2, 4 units
* (45 units at k = 0). A removable part's drain reaches VBP through an lvt NMOS switch that a
* trim bit opens; the drain node sits at VBP (<= 0.86 V), so an NMOS switch with its gate at VDD
* is on with Vgs >= 1.1 V, where a PMOS switch would have no Vsg.
XD1 VDD VBP VBC VBP tdac_ref_unit
XD2 VDD VBP VBC VBP tdac_ref_unit
XD3 VDD VBP VBC VBP tdac_ref_unit
XD4 VDD VBP VBC VBP tdac_ref_unit
XD5 VDD VBP VBC VBP tdac_ref_unit
XD6 VDD VBP VBC VBP tdac_ref_unit
XD7 VDD VBP VBC VBP tdac_ref_unit
XD8 VDD VBP VBC VBP tdac_ref_unit
XD9 VDD VBP VBC VBP tdac_ref_unit
XD10 VDD VBP VBC VBP tdac_ref_unit
XD11 VDD VBP VBC VBP tdac_ref_unit
XD12 VDD VBP VBC VBP tdac_ref_unit
XD13 VDD VBP VBC VBP tdac_ref_unit
XD14 VDD VBP VBC VBP tdac_ref_unit
XD15 VDD VBP VBC VBP tdac_ref_unit
XD16 VDD VBP VBC VBP tdac_ref_unit
XD17 VDD VBP VBC VBP tdac_ref_unit
XD18 VDD VBP VBC VBP tdac_ref_unit
XD19 VDD VBP VBC VBP tdac_ref_unit
XD20 VDD VBP VBC VBP tdac_ref_unit
XD21 VDD VBP VBC VBP tdac_ref_unit
XD22 VDD VBP VBC VBP tdac_ref_unit
XD23 VDD VBP VBC VBP tdac_ref_unit
XD24 VDD VBP VBC VBP tdac_ref_unit
XD25 VDD VBP VBC VBP tdac_ref_unit
XD26 VDD VBP VBC VBP tdac_ref_unit
XD27 VDD VBP VBC VBP tdac_ref_unit
XD28 VDD VBP VBC VBP tdac_ref_unit
XD29 VDD VBP VBC VBP tdac_ref_unit
XD30 VDD VBP VBC VBP tdac_ref_unit
XD31 VDD VBP VBC VBP tdac_ref_unit
XD32 VDD VBP VBC VBP tdac_ref_unit
XD33 VDD VBP VBC VBP tdac_ref_unit
XD34 VDD VBP VBC VBP tdac_ref_unit
XD35 VDD VBP VBC VBP tdac_ref_unit
XD36 VDD VBP VBC VBP tdac_ref_unit
XD37 VDD VBP VBC VBP tdac_ref_unit
XDH VDD VBP VBC VBP tdac_ref_half
* Removable: bit 0 a half unit, bit 1 one unit, bit 2 two, bit 3 four. Each unit is its own
* instance of tdac_ref_unit (the array's source and cascode), so each removable unit draws its own
* mismatch, as the fixed diode units and the array's units do.
XI0 VDD VSS T0 T0B tdac_ref_inv
XI1 VDD VSS T1 T1B tdac_ref_inv
XI2 VDD VSS T2 T2B tdac_ref_inv
XI3 VDD VSS T3 T3B tdac_ref_inv
XR0 VDD VBP VBC r0 tdac_ref_half
XR1 VDD VBP VBC r1 tdac_ref_unit
XR2a VDD VBP VBC r2 tdac_ref_unit
XR2b VDD VBP VBC r2 tdac_ref_unit
XR3a VDD VBP VBC r3 tdac_ref_unit
XR3b VDD VBP VBC r3 tdac_ref_unit
XR3c VDD VBP VBC r3 tdac_ref_unit
XR3d VDD VBP VBC r3 tdac_ref_unit
* Switches: lvt NMOS, W sized so the drop stays under 10 mV at 4 units (1.6 uA).
XSP0 VBP T0B r0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1 VBP T1B r1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2 VBP T2B r2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3 VBP T3B r3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- Bypass of VBC to VDD. A full-scale code step moves the common node of every unit by ~0.5 V,
* and the cascodes' gate-drain overlap kicks VBC (5.8 mV unbypassed at tt, ~250 ns to recover
* through the replica's ~20 uS). pfet_01v8 gate capacitors, inverted (VBC sits 0.4-1.0 V below
* VDD): 4 x 20/20 um, ~14 pF; twice that moves the held level by only 0.05 mV.
XCB1 VDD VBC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCB2 VDD VBC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCB3 VDD VBC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCB4 VDD VBC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends tdac_ref
