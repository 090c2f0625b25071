# tdac_ctrl: timing constraints for the stock flow (flow/run.sh).
current_design tdac_ctrl

# TCLK: the specification allows <= 500 kHz (2 us). The logic is held to 20 ns, the 50 MHz at
# which benches/ctrl_smoke.sp runs the cells' transistors, 100 times the tester's rate.
set period 20.0
create_clock -name tclk -period $period [get_ports TCLK]
set_clock_uncertainty 0.25 [get_clocks tclk]
set_clock_transition 0.5 [get_clocks tclk]

# every pin comes through its pad with 0.5 ns edges (the benches' drive)
set_input_transition 0.5 [all_inputs]
# outputs: tdac_drv's first inverters and the sample switch's phase inverters, with wire
set_load 0.02 [all_outputs]

# TEST_EN and RST_N change only with TCLK low (tdac_ctrl.sv): half a period from the edge
set_input_delay [expr {$period / 2}] -clock tclk [get_ports {TEST_EN RST_N}]

# Test mode: the stepped code reaches the DAC within 40% of the period (the tester waits ~1 us).
set_max_delay [expr {0.4 * $period}] -from [all_registers -clock_pins] -to [all_outputs]

# Normal mode: CODE_IN changes 5 ns after SAMPLE_IN falls. Each pin to its output in <= 2 ns,
# so PHI opens the switch before the new code reaches the drivers, with 3 ns for pads and drivers.
set_max_delay 2.0 -from [get_ports {CODE_IN[*] SAMPLE_IN}] -to [all_outputs]
# a mode change: the outputs follow TEST_EN within the same 2 ns (its input delay counts)
set_max_delay [expr {$period / 2 + 2.0}] -from [get_ports TEST_EN] -to [all_outputs]

# the specification's 5% on-chip variation: late paths 5% slower, early ones 5% faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
