# Synthesises tdac_ctrl to the kit's standard cells (sky130_fd_sc_hd, tt Liberty) and writes
# it as a SPICE subcircuit of kit cells, so that the whole-circuit decks simulate the test
# logic as the cells' transistors.
#
# Run from the project's root (make logic):
#   mkdir -p build/logic && TMPDIR=/tmp yosys -q -l build/logic/synth.log -c rtl/synth.tcl
# Writes build/logic/tdac_ctrl.v (gates), tdac_ctrl.json and tdac_ctrl.spice:
#   .subckt tdac_ctrl VDD VSS CODE_IN0..CODE_IN7 SAMPLE_IN TEST_EN TCLK RST_N D0..D7 PHI MUXEN
# Yosys alone can't give the cells their supply pins in the kit SPICE's port order, nor
# keep the declared port order, so rtl/spice_ports.py writes the SPICE from the JSON netlist.
yosys -import

set kit  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set lib  $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out  build/logic
file mkdir $out

# Cells that a plain gate netlist must not hold: the low-power kit cells (extra supplies
# KAPWR, VPWRIN, LOWLVPWR), probes, delay lines, the spare-cell macro and clock-delay buffers.
set avoid {}
foreach cell {*lpflow* *probe* *dly* *macro_sparecell* *clkdlybuf*} {
    lappend avoid -dont_use $cell
}

read_liberty -lib $lib  ;# the cells' pin directions, for check
read_slang --top tdac_ctrl rtl/tdac_ctrl.sv
hierarchy -check -top tdac_ctrl
synth -top tdac_ctrl -flatten
dfflibmap -liberty $lib {*}$avoid
abc -liberty $lib {*}$avoid
opt_clean -purge
# A port that only repeats another (MUXEN = TEST_EN) needs a cell between the two nets.
insbuf -buf sky130_fd_sc_hd__buf_2 A X
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
check -assert
tee -o $out/tdac_ctrl.stat stat -liberty $lib

write_verilog -noattr -noexpr $out/tdac_ctrl.v
write_json $out/tdac_ctrl.json
# The subcircuit's port order, after VDD VSS: the decks rely on it.
exec python3 rtl/spice_ports.py $out/tdac_ctrl.json $kit/spice/sky130_fd_sc_hd.spice $out/tdac_ctrl.spice \
    CODE_IN SAMPLE_IN TEST_EN TCLK RST_N D PHI MUXEN
