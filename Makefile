# Hoist build and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= ac
CORNER ?= tt

.PHONY: all signoff test sim wake-mismatch pending clean

all: signoff

# every configuration, whole; signoff's last line is the verdict
signoff:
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
