# Hoist build and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= ac
CORNER ?= tt

.PHONY: all signoff layout test sim wake-mismatch logic flow plots pending clean

all: signoff

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the drawn input stage core, and its extraction for simulation with merged fingers
layout: build/layout/input_stage.gds build/layout/input_stage.spice

build/layout/input_stage.gds: layout/input_stage.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/input_stage.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

build/layout/input_stage.spice: build/layout/input_stage.gds layout/extract.tcl netlist/input_stage.spice
	rm -rf build/layout/extract
	mkdir -p build/layout/extract
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/layout/extract.log 2>&1 < /dev/null
	@test -s build/layout/extract/input_stage.raw.spice || { tail -20 build/layout/extract.log; exit 1; }
	{ grep '^\.subckt input_stage ' netlist/input_stage.spice; \
	  sed -E 's/ M=([0-9]+)$$/ m=\1 mult=\1/' build/layout/extract/input_stage.raw.spice; \
	  echo '.ends input_stage'; } > $@

# every configuration, whole; signoff's last line is the verdict
signoff: layout
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
sim:
	signoff sim signoff/hoist.toml $(BENCH) --corner $(CORNER)

# the wake bench with its ten mismatch samples at tt
wake-mismatch:
	signoff sim signoff/hoist.toml wake --corner tt

# the sequencer's Icarus benches, and its ORFS flow with sign-off timing
logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) flow/run.py

# the datasheet's curves, after make signoff: gain and wake from its runs, noise on the schematic, and the drawn core
plots: layout
	$(PYTHON) doc/plots.py

pending:
	@cat signoff/pending

clean:
	rm -rf build
