PYTHON ?= python3
CONFIG := signoff/gusq.toml
WAKE_RUN := build/signoff/gusq.sim.wake/spec/wake

.PHONY: all seq layout plot-layout wake test crossings clean

all: seq layout

seq: build/seq/gusq_seq.spice

build/seq/gusq_seq.spice: rtl/gusq_seq.sv scripts/seq_synth.tcl scripts/seq_spice.py
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -c scripts/seq_synth.tcl
	$(PYTHON) scripts/seq_spice.py build/seq/gusq_seq.json $@

# the drawn core, from the kit's PCells
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/layout/gusq_core.gds

build/layout/gusq_core.gds: layout/gusq_core.py
	$(KLAYOUT) -r layout/gusq_core.py

plot-layout: layout
	$(KLAYOUT) -r scripts/plot_layout.py -rd gds=build/layout/gusq_core.gds -rd png=doc/plots/gusq_core.png

# the whole macro waking at typical, its figures and the plot of the datasheet
wake: seq
	signoff sim $(CONFIG) wake --corner tt
	$(PYTHON) scripts/plot_wake.py $(WAKE_RUN) doc/plots/wake.png

# each block's shortest bench at the crossings of the corners, outside CI
crossings: seq
	$(PYTHON) scripts/crossings.py

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: seq layout
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff-$$name.log 2>&1 || status=1; \
	  cat build/signoff-$$name.log; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
