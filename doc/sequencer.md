# Wake sequencer

The wake sequencer turns the wake request into the channel's enable and servo boost. Wake passes two synchroniser flip-flops, and on the next state-clock edge bias_en and boost rise together while a down-counter loads hold_cycles. Boost stays high for exactly hold_cycles clock periods, then falls on the same edge that raises ready. With hold_cycles = 0, bias_en and ready rise together and boost never does. Dropping wake clears all three outputs on the first state-clock edge after the synchroniser has passed the drop, and rst_n clears everything at once. While wake is low, the state flip-flops run from a latch-and-AND clock gate that stops their clock.

| Port | Direction | Function |
|---|---|---|
| clk | in | 50 MHz clock |
| rst_n | in | asynchronous reset, active low |
| wake | in | wake request, asynchronous |
| hold_cycles[7:0] | in | boost length in clock periods, sampled on the enable edge |
| bias_en | out | channel enable |
| boost | out | servo boost |
| ready | out | boost released, channel reading |

With the channel benches' timing (rising clock edges at 10 ns + k * 20 ns, wake raised at 0.2 us, hold_cycles = 100), bias_en and boost rise at 0.25 us and boost falls with ready rising at 2.25 us.

## Logic bench

`make logic` or `signoff sim signoff/hoist.toml logic --corner tt` compiles and runs two Icarus benches (`iverilog -g2012`) and prints `failures = N`. It fails with no figure when a compilation fails, a bench stops before its end marker or its log holds a line that the parser does not know.

The self-checking bench (benches/logic/wake_sequencer_tb.sv) runs the RTL beside a reference model (benches/logic/wake_sequencer_model.sv). We wrote the model from the behaviour above rather than from the RTL. It has no clock gate and no down-counter, and it counts the cycles since the enable edge and compares that count with the hold it loaded. The outputs of both are compared at every falling clock edge. On top of that, the bench measures each boost pulse in nanoseconds against hold_cycles * 20 ns, checks that an output moves only on a rising clock edge or an asserted reset, and checks the shared timing above to the nanosecond. The directed part covers hold_cycles of 0, 1, 2, 100, 254 and 255, wake dropped after every edge count from the request through boost, release and clearing, wake raised again after gaps of zero to five edges, and reset asserted after every edge count in both clock phases. A seeded random run of 200,000 cycles follows, with wake toggles, short wake dips, hold_cycles changed at any time and reset pulses. Stimulus changes at least 1 ns away from a rising clock edge, so the model and the RTL sample the same inputs.

The reset test (benches/logic/wake_sequencer_reset_tb.sv) starts with the clock running and wake and hold_cycles unknown, asserts reset, and then fails on any unknown (x or z) output at every half cycle and every output change, through reset held with unknown inputs and through a seeded random run of 50,000 cycles with reset pulses of any width and phase.

The seeds are 1723 (self-checking bench) and 4099 (reset test), written in the bench files. The self-checking bench also takes `+seed=N`.

| Bench | Checks | Failures |
|---|---|---|
| wake_sequencer_tb | 504,494 | 0 |
| wake_sequencer_reset_tb | 104,640 | 0 |

These come from the logic bench on the RTL, Icarus 13. The run takes about 12 s.

The planted fault tests/faults/release_off_by_one.patch releases boost one cycle late. On a copy with the patch applied, the self-checking bench reports 1967 failures, the first of them in the shared timing case (boost falls at 2270 ns instead of 2250 ns). The clean copy reports none.

## Flow

`make flow` or `signoff sim signoff/hoist.toml flow --corner tt -j 2` runs flow/run.py. It runs the stock ORFS flow from $FLOW_HOME on rtl/wake_sequencer.sv with flow/config.mk and flow/constraint.sdc, into build/flow, and then judges the routed design. It prints `violations`, `slack_slow_ns` and `slack_fast_ns`, and fails with no figure when a step fails or a report can't be read.

The flow repairs at two corners (CORNERS = slow fast) with sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95, and a hold margin of 0.15 ns. The die is 50 um square. The constraints give a 20 ns clock with 0.25 ns of uncertainty and 4 ns of input and output delay on rst_n, hold_cycles and the outputs. wake is false-pathed into the synchroniser.

Timing is then taken from the routed netlist with the OpenRCX parasitics of the final step, with one corner's Liberty loaded at a time, propagated clocks and a derate of 0.95 early and 1.05 late. The figure at each corner is the worst slack of every check (setup, hold, recovery, removal and the clock-gating checks). The script fails if any of the path groups clk, gated clock and asynchronous is missing, if a net that reaches a load has no parasitics, or if an endpoint other than the synchroniser's input is unconstrained. violations is the router's final DRC count, which must agree with its report, plus the antenna violations that check_antennas finds on the final database.

### The clock gate in the flow

Yosys maps the gate latch through ORFS's latch map to sky130_fd_sc_hd__dlxtn_1, with the clock on GATE_N, and the AND gate to sky130_fd_sc_hd__and2_1. The synthesised netlist has 74 cells (759 um2), 13 of them dfrtp_1. No change to the RTL was needed.

Both tools see the gated clock. OpenSTA propagates clk through the AND gate to the eleven state flip-flops and infers a clock-gating check at the AND gate's enable input (path group gated clock), with setup against the rising clock edge and hold against the falling one. The flow's hold repair treats that check like any other, and in the current layout it placed a delay cell between the latch and the AND gate. Left to its defaults, clock tree synthesis also traced through the AND gate, but it put eight clkbuf_8 ahead of the gate, and those toggle in power-down (see the design failures). The flow therefore builds a tree on state_clk only, from clkbuf_1 and clkbuf_2, and the clock port drives the synchroniser, the gate latch and the AND gate directly.

### Results

| Check | slow (ss_100C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| Setup | 7.042 ns | 8.934 ns |
| Hold | 1.089 ns | 0.152 ns |
| Clock-gating setup | 7.826 ns | 9.110 ns |
| Clock-gating hold | 1.279 ns | 0.237 ns |
| Recovery | 15.338 ns | 15.560 ns |
| Removal | 2.854 ns | 3.482 ns |
| Worst (the figure) | 1.089 ns | 0.152 ns |

Routing DRC and antenna violations are both 0. The layout holds 96 cells besides fill and taps, and about 980 um2 of cells in a 39 by 38 um core. These come from the flow bench on the routed layout with its extracted parasitics. One run took 113 s of wall time and 138 s of CPU time on 2 cores.

The script also reports the power-down draw from OpenSTA's power report of the same netlist at ff_100C_1v95, with the clock at 50 MHz, wake low and the gate closed. It gives 7.7 uW, 3.9 uA from 1.95 V, nearly all of it in the two synchroniser flip-flops and the gate latch. The charge of the clock pins themselves comes from whatever drives clk and is not counted. Note that the channel benches run the synthesised netlist, which has neither this layout's clock tree nor its hold buffers.
