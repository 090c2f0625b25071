# tdac: build, main job, tests and sign-off.
#   make          the whole circuit at typical (benches/whole.py through signoff sim), its figures
#   make test     the product code's tests, then signoff run on each configuration in signoff/
#   make logic    tdac_ctrl synthesised to sky130_fd_sc_hd and written as a SPICE netlist
#   make layout   the drawn array, build/gds/tdac_array.gds (layout/tdac_array.py, klayout.db)
# Longer runs, recorded under runs/ when made:
#   make bench B=settle C=ss_cold   one bench at one corner, no mismatch
#   make crossings                  the crossings of the specification's ranges, once, outside CI:
#                                   crossings/tdac_crossings.toml, recorded in runs/crossings.md
#   make atest-offset               after a circuit change: the ATEST-to-held offset that
#                                   tools/trim.py subtracts, measured at tt, into tools/atest_offset.toml
#   make model-mc                   DNL and INL of the model's equations over 1,000 mismatch dies a
#                                   corner, into runs/model_mc.md

SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all main logic layout test pytest signoff bench crossings atest-offset model-mc clean

all: main

logic: build/logic/tdac_ctrl.spice

build/logic/tdac_ctrl.spice: rtl/tdac_ctrl.sv rtl/synth.tcl rtl/spice_ports.py
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c rtl/synth.tcl

layout: build/gds/tdac_array.gds

build/gds/tdac_array.gds: layout/tdac_array.py
	$(PYTHON_EXE) layout/tdac_array.py

main: logic
	signoff sim signoff/tdac.toml whole --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

B ?= whole
C ?= tt
bench: logic
	signoff sim signoff/tdac.toml $(B) --corner $(C) --samples 0

# The crossings: each block's shortest bench (bias, sh_*, mux_ron; settle for the drivers), the
# trimmed headroom and the full-scale error at all six, and the static sweep (INL, DNL) at the two
# with the least headroom. Two ngspice runs at a time; each run's log stays under build/crossings/.
CROSSINGS := ss_cold_rlow,ss_hot_lowv,ff_hot_lowv,ff_cold_highv,tt_rchigh,tt_rclow
CROSSING_BENCHES := bias headroom fs settle sh_ron sh_leak sh_pedestal mux_ron
crossings:
	mkdir -p build
	set -o pipefail; signoff sim crossings/tdac_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 2 \
		--out build/crossings/blocks | tee build/crossings-blocks.log
	set -o pipefail; signoff sim crossings/tdac_crossings.toml sweep --corner ss_hot_lowv,ss_cold_rlow -j 2 \
		--out build/crossings/sweep | tee build/crossings-sweep.log

# The bench writes the file in its run folder even when the fresh figure disagrees with the
# committed one (the row atest_offset_record fails then); the copy fails if the run made none.
atest-offset:
	-signoff sim signoff/tdac.toml atest_offset --corner tt --samples 0 --out build/atest_offset
	cp build/atest_offset/spec/atest_offset/tt/atest_offset.toml tools/atest_offset.toml

# The unit spread from MC_SAMPLES fixed-seed block dies a corner (bench model_bits: the bits of
# the extracted array, trimmed), then tools/model_mc.py: 1,000 dies a corner (fixed seeds).
MC_SAMPLES ?= 12
MC_CORNERS ?= tt,ss_cold,ff_hot
MC_JOBS ?= 3
MC_RUN = signoff sim signoff/tdac.toml model_bits --corner $(MC_CORNERS) --samples $(MC_SAMPLES) \
	-j $(MC_JOBS) --out build/model_mc
model-mc: layout
	rm -rf build/model_mc
	$(MC_RUN)
	$(PYTHON) tools/model_mc.py build/model_mc runs/model_mc.md "make model-mc: $(MC_RUN) (the extracted array), then tools/model_mc.py"

clean:
	rm -rf build spec
