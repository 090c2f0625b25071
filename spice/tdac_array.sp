* tdac_array: 255 cascoded PMOS unit current sources with PMOS differential switches.
* Ports: VDD VSS VBP VBC SW0..SW7 SWB0..SWB7 IOUT.
*   Bit k is 2^k units. SWk low steers bit k into IOUT; SWBk low steers it into VSS (the dump).
* Budget: unit current 0.3906 uA x g(trim); sigma(I)/I <= 1.1%; source Vds - Vdsat >= 0.06 V and
*   the cascode saturated at V(IOUT) = 1.045 V, VDD = 1.62 V; >= 1.6 GOhm a unit; IOUT
*   capacitance <= 0.25 pF. Shown by benches/sweep.py (DNL, INL) and benches/whole.py.
* Bits are nested pairs (u2 = 2 u1, ..., u128 = 2 u64): each unit is its own instance, so each
* has its own mismatch draw (no m=).
*
* tdac_unit: one unit.
* MS: pfet_01v8 source. W*L = 48 um2 (>= 35): with A_VT ~5.9 mV um, sigma(Vt) = 0.85 mV; at
*   Vdsat 0.17 V (tt) gm/I ~ 8/V, so sigma(I)/I ~ 0.7% before beta mismatch. W/L = 4/12 gives
*   Vdsat 0.17 V at tt, 0.19 V at ff/85 C, 0.15 V at ss/-40 C at 0.39 uA: low enough for the
*   0.575 V headroom budget, high enough for matching. pfet_01v8, not lvt (A_VT 5.9 vs 10.9).
* MC: pfet_01v8_lvt cascode, W/L = 2/1: weak inversion at 0.39 uA, Vdsat ~0.10 V (<= 0.13 V
*   budget); lvt because a 1.8 V pfet's |Vt| of ~1.1 V at ss/-40 C leaves no room for VBC.
* MO, MD: pfet_01v8_lvt switches, minimum 0.42/0.35 to keep IOUT's capacitance low. With the
*   gate at 0 V the output switch has Vsg = V(IOUT) ~1 V at full scale: |Vt| 0.7-0.8 V at
*   ss/-40 C, and 0.39 uA drops only millivolts across it. Dump to VSS.
* Junctions: source/drain 0.29 um long each side (contacted diffusion), ad = W x 0.29.
.subckt tdac_unit VDD VSS VBP VBC SW SWB IOUT
XMS x VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC c VBC x VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO IOUT SW c VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD VSS SWB c VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tdac_unit

.subckt tdac_u2 VDD VSS VBP VBC SW SWB IOUT
Xa VDD VSS VBP VBC SW SWB IOUT tdac_unit
Xb VDD VSS VBP VBC SW SWB IOUT tdac_unit
.ends tdac_u2
.subckt tdac_u4 VDD VSS VBP VBC SW SWB IOUT
Xa VDD VSS VBP VBC SW SWB IOUT tdac_u2
Xb VDD VSS VBP VBC SW SWB IOUT tdac_u2
.ends tdac_u4
.subckt tdac_u8 VDD VSS VBP VBC SW SWB IOUT
Xa VDD VSS VBP VBC SW SWB IOUT tdac_u4
Xb VDD VSS VBP VBC SW SWB IOUT tdac_u4
.ends tdac_u8
.subckt tdac_u16 VDD VSS VBP VBC SW SWB IOUT
Xa VDD VSS VBP VBC SW SWB IOUT tdac_u8
Xb VDD VSS VBP VBC SW SWB IOUT tdac_u8
.ends tdac_u16
.subckt tdac_u32 VDD VSS VBP VBC SW SWB IOUT
Xa VDD VSS VBP VBC SW SWB IOUT tdac_u16
Xb VDD VSS VBP VBC SW SWB IOUT tdac_u16
.ends tdac_u32
.subckt tdac_u64 VDD VSS VBP VBC SW SWB IOUT
Xa VDD VSS VBP VBC SW SWB IOUT tdac_u32
Xb VDD VSS VBP VBC SW SWB IOUT tdac_u32
.ends tdac_u64
.subckt tdac_u128 VDD VSS VBP VBC SW SWB IOUT
Xa VDD VSS VBP VBC SW SWB IOUT tdac_u64
Xb VDD VSS VBP VBC SW SWB IOUT tdac_u64
.ends tdac_u128

.subckt tdac_array VDD VSS VBP VBC SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7
+ SWB0 SWB1 SWB2 SWB3 SWB4 SWB5 SWB6 SWB7 IOUT
Xb0 VDD VSS VBP VBC SW0 SWB0 IOUT tdac_unit
Xb1 VDD VSS VBP VBC SW1 SWB1 IOUT tdac_u2
Xb2 VDD VSS VBP VBC SW2 SWB2 IOUT tdac_u4
Xb3 VDD VSS VBP VBC SW3 SWB3 IOUT tdac_u8
Xb4 VDD VSS VBP VBC SW4 SWB4 IOUT tdac_u16
Xb5 VDD VSS VBP VBC SW5 SWB5 IOUT tdac_u32
Xb6 VDD VSS VBP VBC SW6 SWB6 IOUT tdac_u64
Xb7 VDD VSS VBP VBC SW7 SWB7 IOUT tdac_u128
.ends tdac_array
