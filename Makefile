# tdac: build, main job, tests and sign-off.
#   make          the whole circuit at typical (benches/whole.py through signoff sim), its figures
#   make test     the product code's tests, then signoff run on each configuration in signoff/
#   make logic    tdac_ctrl synthesised to sky130_fd_sc_hd and written as a SPICE netlist
#   make layout   every drawn block, build/gds/<block>.gds from layout/<block>.py (klayout.db)
#   make logic-bench  the logic's self-checking bench and reset test around the model (Icarus)
#   make flow     tdac_ctrl through the stock OpenROAD flow, sky130hd, slow and fast (flow/run.sh)
# Longer runs, recorded under runs/ when made:
#   make bench B=settle C=ss_cold   one bench at one corner, no mismatch
#   make crossings                  the crossings of the specification's ranges, once, outside CI:
#                                   crossings/tdac_crossings.toml, recorded in runs/crossings.md
#   make atest-offset               after a circuit change: the ATEST-to-held offset that
#                                   tools/trim.py subtracts, measured at tt, into tools/atest_offset.toml
#   make plots                      the datasheet's plots: benches under build/plots/, then
#                                   doc/plots.py writes doc/img/*.png (outside CI; doc/plots.md)
#   make model-mc                   DNL and INL of the model's equations over 1,000 mismatch dies a
#                                   corner, into runs/model_mc.md

SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all main logic logic-bench flow layout test pytest signoff bench crossings atest-offset plots model-mc clean

# Every drawn block's GDS, and what a simulation of signoff/tdac.toml needs built first: the
# configuration gives the drawn blocks their layout keys (their extraction is what the benches
# simulate) and the whole bench reads the logic's netlist.
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))
SIM_DEPS := logic layout

all: main

logic: build/logic/tdac_ctrl.spice

build/logic/tdac_ctrl.spice: rtl/tdac_ctrl.sv rtl/synth.tcl rtl/spice_ports.py
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c rtl/synth.tcl

logic-bench: $(SIM_DEPS)
	signoff sim signoff/tdac.toml logic --out build/logic-bench

flow:
	bash flow/run.sh

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	$(PYTHON_EXE) $<

main: $(SIM_DEPS)
	signoff sim signoff/tdac.toml whole --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration side by side (the drawn array's three sweeps overlap tdac's runs), each
# into its own log, printed whole once both end; fails if any run fails or prints no verdict.
signoff: $(SIM_DEPS)
	@mkdir -p build; pids=""; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  signoff run $$c > build/signoff-$$n.log 2>&1 & pids="$$pids $$!"; done; \
	  status=0; for p in $$pids; do wait $$p || status=1; done; \
	  for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	    cat build/signoff-$$n.log; tail -n 1 build/signoff-$$n.log | grep -q '^SIGNOFF ' || status=1; done; \
	  exit $$status

test: pytest signoff

B ?= whole
C ?= tt
bench: $(SIM_DEPS)
	signoff sim signoff/tdac.toml $(B) --corner $(C) --samples 0

# The crossings: each block's shortest bench (bias, sh_*, mux_ron; settle for the drivers), the
# trimmed headroom and the full-scale error at all six, and the static sweep (INL, DNL) at the two
# with the least headroom. Two ngspice runs at a time; each run's log stays under build/crossings/.
CROSSINGS := ss_cold_rlow,ss_hot_lowv,ff_hot_lowv,ff_cold_highv,tt_rchigh,tt_rclow
CROSSING_BENCHES := bias headroom fs settle sh_ron sh_leak sh_pedestal mux_ron
crossings: $(SIM_DEPS)
	mkdir -p build
	set -o pipefail; signoff sim crossings/tdac_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 2 \
		--out build/crossings/blocks | tee build/crossings-blocks.log
	set -o pipefail; signoff sim crossings/tdac_crossings.toml sweep --corner ss_hot_lowv,ss_cold_rlow -j 2 \
		--out build/crossings/sweep | tee build/crossings-sweep.log

# The bench writes the file in its run folder even when the fresh figure disagrees with the
# committed one (the row atest_offset_record fails then); the copy fails if the run made none.
atest-offset: $(SIM_DEPS)
	-signoff sim signoff/tdac.toml atest_offset --corner tt --samples 0 --out build/atest_offset
	cp build/atest_offset/spec/atest_offset/tt/atest_offset.toml tools/atest_offset.toml

# The datasheet's plots. Each bench at its row's corner, two ngspice runs at a time: the sweep on
# PLOT_DIES fixed-seed dies and the nominal one at ss_cold (the worst die is plotted), fs at five
# temperatures and three supplies at tt (trim picked at 27 C), settle at ss_cold, droop at ff_hot.
# signoff sim exits 1 when a row misses (fs at -40 C is outside the 27 C row, settle_hot_lowv is
# listed), so its status is not the test: a run that failed leaves no figures or waveform, and
# doc/plots.py fails on that folder. The sweep's levels.txt comes with the sweep bench.
PLOTS := build/plots
PLOT_DIES ?= 4
FS_TEMPS := -40 -10 27 55 85
FS_RUNS := $(foreach t,$(FS_TEMPS),$(foreach v,1.62 1.8 1.98,$(PLOTS)/fs_temp/spec/fs/tt_temp_$(t).0_vdd_$(v)))
plots: $(SIM_DEPS)
	mkdir -p $(PLOTS)
	-signoff sim signoff/tdac.toml sweep --corner ss_cold --samples $(PLOT_DIES) -j 2 --out $(PLOTS)/sweep
	-signoff sim signoff/tdac.toml fs --corner tt --samples 0 --at temp=$(subst $() ,$(comma),$(FS_TEMPS)) \
		-j 2 --out $(PLOTS)/fs_temp
	-signoff sim signoff/tdac.toml settle --corner ss_cold --samples 0 -j 2 --out $(PLOTS)/settle
	-signoff sim signoff/tdac.toml droop --corner ff_hot --samples 0 --out $(PLOTS)/droop
	$(PYTHON_EXE) doc/plots.py --render-layout build/gds/tdac_array.gds $(PLOTS)/layout
	$(PYTHON) doc/plots.py --out doc/img --sweep $(PLOTS)/sweep/spec/sweep/*/ \
		--fs $(FS_RUNS) --settle $(PLOTS)/settle/spec/settle/ss_cold \
		--droop $(PLOTS)/droop/spec/droop/ff_hot --layout $(PLOTS)/layout

comma := ,
# The unit spread from MC_SAMPLES fixed-seed block dies a corner (bench model_bits: the bits of
# the extracted array, trimmed), then tools/model_mc.py: 1,000 dies a corner (fixed seeds).
MC_SAMPLES ?= 12
MC_CORNERS ?= tt,ss_cold,ff_hot
MC_JOBS ?= 3
MC_RUN = signoff sim signoff/tdac.toml model_bits --corner $(MC_CORNERS) --samples $(MC_SAMPLES) \
	-j $(MC_JOBS) --out build/model_mc
model-mc: $(SIM_DEPS)
	rm -rf build/model_mc
	$(MC_RUN)
	$(PYTHON) tools/model_mc.py build/model_mc runs/model_mc.md "make model-mc: $(MC_RUN) (the extracted array), then tools/model_mc.py"

clean:
	rm -rf build spec
