# Hoist build and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= ac
CORNER ?= tt

.PHONY: all signoff layout layout-rc sequencer test sim headroom wake-mismatch nodesets logic flow crossed plots pending clean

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

# The core extracted with wire resistance, and the ac, noise and cmrr benches at tt on it
# beside the same benches on the capacitance-only extraction. The configuration for the
# resistance run is a copy of signoff/hoist.toml written into build/layout.
RC_BENCHES := ac noise cmrr

layout-rc: build/layout/input_stage_rc.spice
	sed 's#build/layout/input_stage.spice#build/layout/input_stage_rc.spice#' signoff/hoist.toml > build/layout/hoist_rc.toml
	status=0; \
	signoff sim build/layout/hoist_rc.toml $(RC_BENCHES) --corner tt --samples 0 -j 3 --out build/layout/rc_sim \
		> build/layout/rc_sim.log 2>&1 || status=1; cat build/layout/rc_sim.log; \
	signoff sim signoff/hoist.toml $(RC_BENCHES) --corner tt --samples 0 -j 3 --out build/layout/c_sim \
		> build/layout/c_sim.log 2>&1 || status=1; cat build/layout/c_sim.log; \
	exit $$status

build/layout/input_stage_rc.spice: build/layout/input_stage.gds layout/extract_rc.tcl netlist/input_stage.spice
	rm -rf build/layout/rc
	mkdir -p build/layout/rc
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract_rc.tcl > build/layout/rc/extract.log 2>&1 < /dev/null
	@test -s build/layout/rc/input_stage.raw.spice || { tail -20 build/layout/rc/extract.log; exit 1; }
	{ grep '^\.subckt input_stage ' netlist/input_stage.spice; \
	  grep -v '^\.subckt\|^\.ends' build/layout/rc/input_stage.raw.spice; \
	  echo '.ends input_stage'; } > $@

# the wake sequencer on the kit's standard cells, as a SPICE subcircuit for the wake and power benches
CELL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQUENCER_SYNTH := read_liberty -lib $(CELL_LIBERTY); \
	read_slang rtl/wake_sequencer.sv --top wake_sequencer; \
	hierarchy -check -top wake_sequencer; \
	synth -top wake_sequencer -flatten; \
	techmap -map $(FLOW_HOME)/platforms/sky130hd/cells_latch_hd.v; \
	dfflibmap -liberty $(CELL_LIBERTY); \
	abc -liberty $(CELL_LIBERTY) -dont_use *lpflow* -dont_use *probe*; \
	hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	opt_clean -purge; \
	check -assert; \
	stat -liberty $(CELL_LIBERTY); \
	write_json build/sequencer/wake_sequencer.json

sequencer: build/sequencer/wake_sequencer.spice

build/sequencer/wake_sequencer.json: rtl/wake_sequencer.sv
	mkdir -p build/sequencer
	yosys -q -l build/sequencer/yosys.log -p '$(SEQUENCER_SYNTH)'

build/sequencer/wake_sequencer.spice: build/sequencer/wake_sequencer.json tools/yosys_spice.py
	$(PYTHON) tools/yosys_spice.py --top wake_sequencer $< $(CELL_SPICE) $@

# Every configuration, whole, all at once, because the drawn core's configuration
# runs mostly on one core; each log follows when all are done, and signoff's last
# line in each is its verdict.
signoff: layout sequencer
	@mkdir -p build; pids=""; for config in $(CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		cat build/$$(basename $$config .toml).signoff.log; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
sim: sequencer
	signoff sim signoff/hoist.toml $(BENCH) --corner $(CORNER)

# vds - vdsat of the front end's current sources and cascodes at the locked corners, in both
# directions, on the schematic, for the datasheet's operating-point table
headroom:
	signoff sim signoff/hoist.toml headroom --corner tt,slow_cold,slow_hot,fast_hot,fast_cold --at dir=0,1 --schematic -j $(CORES) --out build/headroom

# the small-signal benches' read-mode nodesets, after any netlist change
nodesets:
	signoff sim signoff/hoist.toml op_seed --corner slow_cold --at dir=0,1 --samples 0 --out build/nodesets
	$(PYTHON) tools/nodesets.py build/nodesets/spec/op_seed/slow_cold_dir_0.0/op_seed.dat build/nodesets/spec/op_seed/slow_cold_dir_1.0/op_seed.dat benches/nodesets.spice

# the pulsed wake bench with its ten mismatch samples at tt
wake-mismatch:
	signoff sim signoff/hoist.toml wake_pulsed --corner tt

# the sequencer's Icarus benches, and its ORFS flow with sign-off timing
logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) flow/run.py

# Crossings of the specification's ranges outside the locked corners (corners/crossed.toml),
# run once and recorded in doc/crossed_corners.md; CI does not run them. Each block's shortest
# bench at every crossing, CMRR and the pulsed wake under mismatch where they are thinnest, the
# wake with the sequencer on transistors where the logic and level shifters are slowest, and
# the routed sequencer's timing at two more Liberty corners.
CROSSED := fast_hot_low_supply,fast_hot_low_supply_high_res,fast_cold_low_supply,slow_cold_high_supply,slow_cold_fast_passives,slow_hot_slow_passives,fast_hot_slow_passives,sf_cold,sf_hot,fs_hot,fs_cold
CORES := $(shell nproc)

crossed: sequencer
	@mkdir -p build/crossed
	signoff sim corners/crossed.toml ac noise release psrr midpoint --corner $(CROSSED) --at dir=0,1 --samples 0 -j $(CORES) --out build/crossed/short | tee build/crossed/short.log
	signoff sim corners/crossed.toml stab power wake_pulsed midpoint_start midpoint_stab --corner $(CROSSED) --samples 0 -j $(CORES) --out build/crossed/short_one_way | tee build/crossed/short_one_way.log
	signoff sim corners/crossed.toml dir_change --corner $(CROSSED) --at dir=0,1 -j $(CORES) --out build/crossed/dir_change | tee build/crossed/dir_change.log
	signoff sim corners/crossed.toml cmrr --corner tt,slow_cold,slow_hot,fast_hot,fast_cold,$(CROSSED) --at dir=0,1 -j $(CORES) --out build/crossed/cmrr | tee build/crossed/cmrr.log
	signoff sim corners/crossed.toml wake_pulsed --corner slow_hot_slow_passives,fs_hot -j $(CORES) --out build/crossed/wake_pulsed | tee build/crossed/wake_pulsed.log
	signoff sim corners/crossed.toml wake --corner slow_hot_slow_passives,sf_cold,fast_hot_low_supply -j $(CORES) --out build/crossed/wake | tee build/crossed/wake.log
	$(PYTHON) flow/run.py --crossed | tee build/crossed/flow.log

# the datasheet's curves, after make signoff: gain and wake from its runs, noise on the schematic, and the drawn core
plots: layout
	$(PYTHON) doc/plots.py

pending:
	@cat signoff/pending

clean:
	rm -rf build
