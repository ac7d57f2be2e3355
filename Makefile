PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/olesift.toml

.PHONY: all sequencer layout extraction layout-plot capbank-plot clockgen-plot rf-plot testmode-plot bridge-mismatch tables test rf model records records-plot wake-window logic flow check signoff clean

all: sequencer layout

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv rtl/synth.tcl rtl/netlist.py
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl
	$(PYTHON) rtl/netlist.py build/sequencer/sequencer.json $@

# drawn bridge, capbank and clockgen with the wiring includes of the first two, then the bridge's extraction
# with the fingers merged
layout: build/layout/bridge_wiring.spice build/layout/capbank_wiring.spice build/layout/clockgen.gds

extraction: build/layout/bridge_extracted.spice

build/layout/bridge.gds build/layout/bridge_wiring.spice: layout/bridge.py
	$(PYTHON) layout/bridge.py

build/layout/capbank.gds build/layout/capbank_wiring.spice: layout/capbank.py layout/draw.py
	$(PYTHON) layout/capbank.py

build/layout/clockgen.gds: layout/clockgen.py layout/draw.py circuits/clockgen.spice
	$(PYTHON) layout/clockgen.py

build/layout/bridge_extracted.spice: build/layout/bridge.gds layout/merge_fingers.py layout/magic_netlist.toml circuits/bridge.spice
	$(SIGNOFF) extract layout/magic_netlist.toml bridge --to build/layout/magic
	$(PYTHON) layout/merge_fingers.py

layout-plot: doc/bridge_layout.png

doc/bridge_layout.png: build/layout/bridge.gds layout/plot.py
	$$PYTHON_EXE layout/plot.py bridge

capbank-plot: doc/capbank_layout.png

doc/capbank_layout.png: build/layout/capbank.gds layout/plot.py
	$$PYTHON_EXE layout/plot.py capbank

clockgen-plot: doc/clockgen_layout.png

doc/clockgen_layout.png: build/layout/clockgen.gds layout/plot.py
	$$PYTHON_EXE layout/plot.py clockgen

# bridge_rf at tt with six fixed-seed mismatch samples, recorded in doc/design_notes.md
bridge-mismatch: sequencer extraction
	$(SIGNOFF) sim signoff/bridge.toml bridge_rf --corner tt --samples 6

tables:
	$(PYTHON) sizing/device_tables.py

test: sequencer layout
	$(PYTHON) -m pytest -q tests

# the rf bench at the typical corner, printing its figures
rf: sequencer extraction
	$(SIGNOFF) sim $(CONFIG) rf --corner tt

# per-chip amplitude at rf through the two wakes and the CW run of `make rf` (needs matplotlib)
rf-plot:
	$(PYTHON) benches/plot_rf.py

# every test-mode reading of the last `make signoff` against its level (needs matplotlib)
testmode-plot:
	$(PYTHON) benches/plot_testmode.py

# the model at tt from its own block runs, failing past the specification's limits
model: extraction
	$(PYTHON) model/run.py

# the model at tt over a random-data record, every pair of codes and the fLO sweep (build/records/),
# failing past the specification's limits after it has written its tables
records: extraction
	$(PYTHON) model/records.py

# rejection against fLO from the last make records, drawn into doc/ (needs matplotlib)
records-plot:
	$(PYTHON) model/records_plot.py

# en against ckp at the four corners, clockgen alone (build/wake_window/)
wake-window:
	$(PYTHON) benches/wake_window.py

# the sequencer through the stock openroad flow on sky130hd (build/flow/), printing its slack and violations
flow:
	$(PYTHON) benches/flow.py

# the sequencer's icarus bench and reset test, printing their figures
logic:
	$(SIGNOFF) sim $(CONFIG) logic

# the whole circuit and the model take capbank's plates from its wiring include
rf model records: layout

# every configuration in signoff/, whole
# the whole circuit on six cores while the block configurations take three, one after another, because
# the whole circuit's long runs set the wall time
BLOCK_CONFIGS := $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml))

signoff: sequencer layout extraction
	@mkdir -p build; status=0; \
	$(SIGNOFF) run $(CONFIG) -j 6 > build/signoff_whole.log 2>&1 & whole=$$!; \
	for config in $(BLOCK_CONFIGS); do \
		echo "== signoff run $$config"; $(SIGNOFF) run $$config -j 3 || status=1; done; \
	wait $$whole || status=1; \
	echo "== signoff run $(CONFIG)"; cat build/signoff_whole.log; exit $$status

check: test signoff

clean:
	rm -rf build spec
