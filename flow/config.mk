# ORFS design configuration of the wake sequencer on sky130hd
FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
SKY130HD_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/wake_sequencer.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# repair at both ends of the logic supply, 1.6 V slow and 1.95 V fast
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# leaves room for the 5% derate of the sign-off timing
export HOLD_SLACK_MARGIN = 0.15

# Build a tree on the gated clock only. The stock tree put eight buffers
# ahead of the gate, and these keep toggling in power-down (about 28 uA at
# ff_100C_1v95 from OpenSTA's power report). The clock port drives the
# synchroniser, the gate latch and the AND gate directly.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets state_clk \
                  -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2}

# about 75 cells; the met4 and met5 straps need more than 27 um each way
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.55
