# tdac_ctrl through OpenROAD-flow-scripts, platform sky130hd (flow/run.sh sets WORK_HOME).
export DESIGN_NAME = tdac_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/tdac_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# Slow and fast corners, repaired and timed together. The specification's range is 1.62-1.98 V,
# -40 to 85 C. Slow: ss -40 C 1.60 V, the specification's ss_cold; at 1.60 V these cells are slower
# cold than at 100 C (temperature inversion: 0.3 ns less setup slack, runs/flow.md). Fast: ff -40 C
# 1.95 V, the fastest Liberty the kit gives.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold repaired to 0.1 ns beyond zero: the router's wires come after repair
export HOLD_SLACK_MARGIN = 0.1

# ~30 cells: a fixed 50 x 50 um die, one met4/met5 strap pair of the stock grid inside it
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5
