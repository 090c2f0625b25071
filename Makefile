# tdac: build, main job, tests and sign-off.
#   make          the whole circuit at typical (benches/whole.py through signoff sim), its figures
#   make test     the product code's tests, then signoff run on each configuration in signoff/
#   make logic    tdac_ctrl synthesised to sky130_fd_sc_hd and written as a SPICE netlist
#   make layout   the drawn array, build/gds/tdac_array.gds (layout/tdac_array.py, klayout.db)
# Longer runs, recorded under runs/ when made:
#   make bench B=settle C=ss_cold   one bench at one corner, no mismatch
#   make crossings                  the crossings of the specification's ranges (see runs/)

SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all main logic layout test pytest signoff bench clean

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

clean:
	rm -rf build spec
