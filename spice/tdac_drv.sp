* tdac_drv: complementary switch drive for the 8 bits of tdac_array.
* Ports: VDD VSS D0..D7 SW0..SW7 SWB0..SWB7.
*   Dk = 1 puts bit k on IOUT: SWk low (output switch on), SWBk high (dump switch off).
* Budget: a low crossing, so at a code change both PMOS switches are on at the crossing and never
*   both off (a unit with both off would collapse its cascode and glitch the node); sized for
*   2^k switch gates (bit 7: 128 x ~1.3 fF plus wiring, ~0.3 pF); <= 30 uW with the logic at
*   5 MHz. Shown by benches/whole.py (power, tracking).
* Per bit: D -> inverter -> inverter -> SWB and D -> always-on transmission gate -> inverter -> SW,
*   so both outputs are two stages from D (the gate stands in for an inverter's delay). The final
*   inverters have a strong NMOS and a weak PMOS: falling edges are fast, rising ones slow, so
*   the outgoing switch turns off only after the incoming one is on.
.subckt tdac_drv_bit VDD VSS D SW SWB wn=0.42 wp=0.42
* input inverter, minimum size: it and the gate below are the only load on the logic cell
XI1P dn D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XI1N dn D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* always-on transmission gate: a delay that matches the input inverter
XTGN D VDD dd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGP D VSS dd VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* final inverters: NMOS wn for a fast fall, PMOS wp (with ~1/3 the mobility) for a slower rise
XAP SW dd VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XAN SW dd VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XBP SWB dn VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XBN SWB dn VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends tdac_drv_bit

.subckt tdac_drv VDD VSS D0 D1 D2 D3 D4 D5 D6 D7 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7
+ SWB0 SWB1 SWB2 SWB3 SWB4 SWB5 SWB6 SWB7
* bits 0-3 (1-8 switch gates, <= 20 fF): minimum final inverters, edges well under 1 ns
X0 VDD VSS D0 SW0 SWB0 tdac_drv_bit wn=0.42 wp=0.42
X1 VDD VSS D1 SW1 SWB1 tdac_drv_bit wn=0.42 wp=0.42
X2 VDD VSS D2 SW2 SWB2 tdac_drv_bit wn=0.42 wp=0.42
X3 VDD VSS D3 SW3 SWB3 tdac_drv_bit wn=0.42 wp=0.42
* bits 4-5 (16-32 gates, ~60 fF)
X4 VDD VSS D4 SW4 SWB4 tdac_drv_bit wn=0.84 wp=0.84
X5 VDD VSS D5 SW5 SWB5 tdac_drv_bit wn=0.84 wp=0.84
* bits 6-7 (64-128 gates, up to ~0.3 pF): fall ~0.3 ns, rise ~1.5 ns
X6 VDD VSS D6 SW6 SWB6 tdac_drv_bit wn=1.68 wp=1.26
X7 VDD VSS D7 SW7 SWB7 tdac_drv_bit wn=2.52 wp=1.68
.ends tdac_drv
