PYTHON ?= python3
CONFIG := signoff/gusq.toml
WAKE_RUN := build/signoff/gusq.sim.wake/spec/wake

.PHONY: all seq en-sweep layout plot-layout wake test crossings quad-sweep datasheet clean

all: seq layout

seq: build/seq/gusq_seq.spice

# the routed sequencer, from the kit's stock flow (flow/run.sh), with its
# clock tree and wire loads; the analog benches simulate this netlist
SEQ_FLOW := build/seq/flow
SEQ_FINAL := $(SEQ_FLOW)/orfs/results/ihp-sg13g2/gusq_seq/base/6_final

build/seq/gusq_seq.spice: rtl/gusq_seq.sv $(wildcard flow/*) scripts/seq_spice.py
	mkdir -p $(SEQ_FLOW)
	SIGNOFF_DIR=$(abspath $(SEQ_FLOW)) bash flow/run.sh
	$(PYTHON) scripts/seq_spice.py $(SEQ_FINAL).v --def $(SEQ_FINAL).def --spef $(SEQ_FINAL).spef $@

# ready against EN's phase, 250 points over one CLK period at typical,
# outside CI: doc/en_phase.md and doc/en_phase.csv
en-sweep: seq
	$(PYTHON) scripts/en_sweep.py --netlist build/seq/gusq_seq.spice --work build/en_sweep \
	  --table doc/en_phase.md --csv doc/en_phase.csv

# the drawn blocks, from the kit's PCells
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN := gusq_core gusq_buf gusq_header gusq_bias

layout: $(DRAWN:%=build/layout/%.gds) build/merged/gusq_header.spice

build/layout/gusq_core.gds: layout/gusq_core.py layout/draw.py
	$(KLAYOUT) -r layout/gusq_core.py

build/layout/gusq_buf.gds: layout/gusq_buf.py layout/draw.py
	$(KLAYOUT) -r layout/gusq_buf.py

build/layout/gusq_header.gds: layout/gusq_header.py layout/draw.py
	$(KLAYOUT) -r layout/gusq_header.py

build/layout/gusq_bias.gds: layout/gusq_bias.py layout/draw.py
	$(KLAYOUT) -r layout/gusq_bias.py

# the header's eighty fingers as one device for gusq's benches, from Magic's
# extraction of the drawn header, every capacitor kept
build/merged/gusq_header.spice: build/layout/gusq_header.gds cells/gusq_header.spice signoff/gusq_header.toml scripts/merge_fingers.py
	signoff extract signoff/gusq_header.toml gusq_header
	$(PYTHON) scripts/merge_fingers.py build/extracted/gusq_header.spice $@

plot-layout: layout
	for cell in $(DRAWN); do \
	  $(KLAYOUT) -r scripts/plot_layout.py -rd gds=build/layout/$$cell.gds -rd png=doc/plots/$$cell.png || exit 1; \
	done

# the whole macro waking at typical, its figures and the plot of the datasheet
wake: seq
	signoff sim $(CONFIG) wake --corner tt
	$(PYTHON) scripts/plot_wake.py $(WAKE_RUN) doc/plots/wake.png

# each block's shortest bench at the crossings of the corners, outside CI
crossings: seq layout
	$(PYTHON) scripts/crossings.py

# the analog part's settled quadrature on the core's extraction with wire
# resistance, every code at both ends and the middle of Vtune, at the two
# corners where the cores' offset is largest, outside CI
quad-sweep: layout
	signoff sim signoff/gusq_core.toml settled --corner ss_hot,ff_cold --samples 0 \
	  --at set_code=0,1,2,3,4,5,6,7 --at set_vtune=0.2,0.6,1.0 --out build/quad_sweep

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the short checks of the drawn buffer, header and bias divider need only
# their layouts, so they run while the sequencer is routed, one simulation
# at a time each. The core's own configuration, whose settled-quadrature
# runs take about ten minutes of a core, runs after gusq's on every core:
# beside gusq's run it kept ten runs on eight cores for most of it, which
# stretched every run's time in its folder. Each log is printed whole once
# all have ended.
BESIDE := gusq_bias gusq_buf gusq_header
AFTER := gusq_core
BLOCKS := $(sort $(BESIDE) $(AFTER))

test: layout
	@test "$(CONFIGS)" = "signoff/gusq.toml $(BLOCKS:%=signoff/%.toml)" || \
	  { echo "make test: runs gusq, $(BLOCKS), not $(CONFIGS)" >&2; exit 1; }
	@mkdir -p build
	status=0; pids=; \
	for block in $(BESIDE); do \
	  signoff run -j 1 signoff/$$block.toml > build/signoff-$$block.log 2>&1 & pids="$$pids $$!"; \
	done; \
	if $(MAKE) seq && $(PYTHON) -m pytest -q tests; then \
	  signoff run signoff/gusq.toml > build/signoff-gusq.log 2>&1 || status=1; \
	  cat build/signoff-gusq.log; \
	else status=1; fi; \
	for block in $(AFTER); do \
	  signoff run signoff/$$block.toml > build/signoff-$$block.log 2>&1 || status=1; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for block in $(BLOCKS); do cat build/signoff-$$block.log; done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# doc/datasheet.md and its plots from the last whole run of both
# configurations (make test); RUN names that run in the datasheet
datasheet:
	test -n "$(RUN)" || { echo "make datasheet RUN='the run, in words'" >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py build/signoff/gusq build/signoff/gusq_core build/signoff/gusq_buf build/signoff/gusq_header build/signoff/gusq_bias --run "$(RUN)"
