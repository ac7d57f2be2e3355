PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/olesift.toml

.PHONY: all sequencer tables test rf check signoff clean

all: sequencer

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv rtl/synth.tcl rtl/netlist.py
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl
	$(PYTHON) rtl/netlist.py build/sequencer/sequencer.json $@

tables:
	$(PYTHON) sizing/device_tables.py

test: sequencer
	$(PYTHON) -m pytest -q tests

# the rf bench at the typical corner, printing its figures
rf: sequencer
	$(SIGNOFF) sim $(CONFIG) rf --corner tt

# every configuration in signoff/, whole
signoff: sequencer
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== signoff run $$config"; $(SIGNOFF) run $$config; done

check: test signoff

clean:
	rm -rf build spec
