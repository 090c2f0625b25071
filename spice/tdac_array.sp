* tdac_array: PMOS unit sources, one cascode and switch pair a bit
*
* tdac_src: one unit source, drain to its bit's drain line X.
* MS: pfet_01v8 4/12, W*L = 48 um2 (>= 35): with A_VT ~5.9 mV um, sigma(Vt) = 0.85 mV; at
*   Vdsat 0.17 V (tt) gm/I ~ 8/V, so sigma(I)/I ~ 0.7% before beta mismatch. Vdsat 0.15-0.19 V
*   over the corners at 0.39 uA: low for the headroom, high for matching. pfet_01v8, not lvt
*   (A_VT 5.9 vs 10.9 mV um). Junctions: 0.29 um contacted strips, ad = W x 0.29.
.subckt tdac_src VDD VBP X
XMS X VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tdac_src

* Bit k is 2^k unit sources as nested pairs (s2 = 2 src, ..., s128 = 2 s64): each its own
* instance, so each draws its own mismatch (no m=).
.subckt tdac_s2 VDD VBP X
Xa VDD VBP X tdac_src
Xb VDD VBP X tdac_src
.ends tdac_s2
.subckt tdac_s4 VDD VBP X
Xa VDD VBP X tdac_s2
Xb VDD VBP X tdac_s2
.ends tdac_s4
.subckt tdac_s8 VDD VBP X
Xa VDD VBP X tdac_s4
Xb VDD VBP X tdac_s4
.ends tdac_s8
.subckt tdac_s16 VDD VBP X
Xa VDD VBP X tdac_s8
Xb VDD VBP X tdac_s8
.ends tdac_s16
.subckt tdac_s32 VDD VBP X
Xa VDD VBP X tdac_s16
Xb VDD VBP X tdac_s16
.ends tdac_s32
.subckt tdac_s64 VDD VBP X
Xa VDD VBP X tdac_s32
Xb VDD VBP X tdac_s32
.ends tdac_s64
.subckt tdac_s128 VDD VBP X
Xa VDD VBP X tdac_s64
Xb VDD VBP X tdac_s64
.ends tdac_s128

.subckt tdac_array VDD VSS VBP VBC SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7
+ SWB0 SWB1 SWB2 SWB3 SWB4 SWB5 SWB6 SWB7 IOUT
* Per bit: the sources' drain line xk, one cascode MCk to the common node ck, and the switch
* pair: MOk (SWk low) to IOUT, MDk (SWBk low) to the dump at VSS. Only an on bit's ck rides on
* IOUT, so the node carries one cascode drain and switch a bit, sized for that bit's current,
* in place of one a unit (C_node at code 255: 0.40 pF at tt against 0.88-1.06 pF).
* MCk: pfet_01v8_lvt fingers of 2/1, one a unit source: the current density of the replica in
*   tdac_ref (three 2/1 at 0.4 uA each), so VBC keeps each source ~0.2 V above Vdsat and the
*   cascode 0.086 V above its own at ss, 85 C, 1.62 V. Its mismatch does not move the bit's
*   current, so the fingers are one m= device. Fingers share their drain strips (ad per finger
*   0.29 um2).
* MOk: lvt, L 0.35, 0.21 um of width per unit source (0.42 minimum): in triode at full scale,
*   ~20 mV from ck to IOUT (budget 0.03 V); half that width left 0.03-0.04 V and less cascode
*   headroom. Fingers of 3.36 um.
* MDk: lvt 0.42/0.35 for bits 0-5, 0.75 and 1.5 um for bits 6 and 7 (1/18 of MOk): a weak dump
*   switch holds ck near where MOk holds it at full scale (bit 7: 0.96-1.05 V dumped against
*   1.04 V on at the hot crossings), so a full-scale step barely moves ck, and the kick of xk
*   into VBP and VBC that sets the settling tail stays small.
XMC0 c0 VBC x0 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO0 IOUT SW0 c0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0 VSS SWB0 c0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC1 c1 VBC x1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMO1 IOUT SW1 c1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 VSS SWB1 c1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2 c2 VBC x2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMO2 IOUT SW2 c2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2 VSS SWB2 c2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC3 c3 VBC x3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=8 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMO3 IOUT SW3 c3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD3 VSS SWB3 c3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC4 c4 VBC x4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=16 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMO4 IOUT SW4 c4 VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMD4 VSS SWB4 c4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC5 c5 VBC x5 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=32 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMO5 IOUT SW5 c5 VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 m=2 ad=0.4872 as=0.4872 pd=3.65 ps=3.65
XMD5 VSS SWB5 c5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC6 c6 VBC x6 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=64 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMO6 IOUT SW6 c6 VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 m=4 ad=0.4872 as=0.4872 pd=3.65 ps=3.65
XMD6 VSS SWB6 c6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMC7 c7 VBC x7 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=128 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMO7 IOUT SW7 c7 VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 m=8 ad=0.4872 as=0.4872 pd=3.65 ps=3.65
XMD7 VSS SWB7 c7 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xs0 VDD VBP x0 tdac_src
Xs1 VDD VBP x1 tdac_s2
Xs2 VDD VBP x2 tdac_s4
Xs3 VDD VBP x3 tdac_s8
Xs4 VDD VBP x4 tdac_s16
Xs5 VDD VBP x5 tdac_s32
Xs6 VDD VBP x6 tdac_s64
Xs7 VDD VBP x7 tdac_s128
.ends tdac_array
