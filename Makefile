PYTHON ?= python3
CONFIG := signoff/gusq.toml
WAKE_RUN := build/signoff/gusq.sim.wake/spec/wake

.PHONY: all seq wake test clean

all: seq

seq: build/seq/gusq_seq.spice

build/seq/gusq_seq.spice: rtl/gusq_seq.sv scripts/seq_synth.tcl scripts/seq_spice.py
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -c scripts/seq_synth.tcl
	$(PYTHON) scripts/seq_spice.py build/seq/gusq_seq.json $@

# the whole macro waking at typical, its figures and the plot of the datasheet
wake: seq
	signoff sim $(CONFIG) wake --corner tt
	$(PYTHON) scripts/plot_wake.py $(WAKE_RUN) docs/plots/wake.png

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: seq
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
