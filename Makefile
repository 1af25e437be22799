# Hoist build and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= ac
CORNER ?= tt

.PHONY: all signoff layout test sim wake-mismatch pending clean

all: signoff

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the drawn input stage core
layout: build/layout/input_stage.gds

build/layout/input_stage.gds: layout/input_stage.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/input_stage.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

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

pending:
	@cat signoff/pending

clean:
	rm -rf build
