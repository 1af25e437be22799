# Wake sequencer

The wake sequencer turns the wake request into the channel's enable and servo boost, and the direction request into the channel's bias direction. Wake passes two synchroniser flip-flops and dir passes two of its own. Two state-clock edges after the synchronised wake rises, bias_en and boost rise together, bias_dir takes the synchronised dir and a down-counter loads hold_cycles. Boost stays high for exactly hold_cycles clock periods, then falls on the same edge that raises ready. With hold_cycles = 0, bias_en and ready rise together and boost never does. Dropping wake clears bias_en, boost and ready on the first state-clock edge after the synchroniser has passed the drop, and rst_n clears everything at once. bias_dir keeps its value while wake is low. While wake is low, the state flip-flops and the dir synchroniser run from a latch-and-AND clock gate that stops their clock.

| Port | Direction | Function |
|---|---|---|
| clk | in | 50 MHz clock |
| rst_n | in | asynchronous reset, active low |
| wake | in | wake request, asynchronous |
| dir | in | bias direction request, asynchronous |
| hold_cycles[7:0] | in | boost length in clock periods, sampled on the enable edge and on every direction change |
| bias_en | out | channel enable |
| bias_dir | out | channel bias direction, 0 after reset |
| boost | out | servo boost |
| ready | out | boost released, channel reading |

With the channel benches' timing (rising clock edges at 10 ns + k * 20 ns, wake raised at 0.2 us, hold_cycles = 100), the wake synchroniser takes the request at the 0.21 and 0.23 us edges and the dir synchroniser samples at 0.23 and 0.25 us. bias_en and boost rise at 0.27 us, and boost falls with ready rising at 2.27 us. Before the direction input the enable came one edge earlier, at 0.25 us. The pulsed wake bench places its en and boost pulses on these edges, and in the wake and power benches the sequencer's bias_dir drives the channel's dir.

## Direction change

While bias_en is high, the state compares the synchronised dir with bias_dir at every edge. When they differ, bias_dir takes the new direction and the hold restarts as at a wake: boost rises, ready falls and the counter loads hold_cycles again, also in the middle of a hold. With hold_cycles = 0 the direction changes with no boost and ready stays high. For example, a dir edge at 3.0 us in read mode reaches dir_sync at the 3.03 us edge, bias_dir and boost change at 3.05 us, and boost falls at 5.05 us.

The dir synchroniser shares the state's gated clock, and the gate opens from the first wake stage (wake_meta) rather than from wake_sync. dir is therefore sampled from the edge at which wake_sync rises, and the enable waits one more edge (dir_valid) so that it loads a direction that has passed both flip-flops. A direction changed in power-down is loaded at the enable edge and never restarts the hold, so the next wake keeps its length. We did not clock the dir synchroniser through power-down, because two more ungated flip-flops cost about 2.4 uA at fast_hot. Gating it with the state clock as it was (opening from wake_sync) would load the direction of the last wake at the enable and restart the hold two cycles later. The cost of this scheme is one clock period on every wake. wake_sync comes from the ungated clock, and on the first gated edge the AND gate's delay can let dir_valid take its new value one edge early, as it did in the synthesised netlist on transistors. A flip-flop on the gated clock (gate_seen, which takes wake_meta) is still low on that edge and holds dir_valid down, so the enable no longer depends on that race.

## Logic bench

`make logic` or `signoff sim signoff/hoist.toml logic --corner tt` compiles and runs two Icarus benches (`iverilog -g2012`) and prints `failures = N`. It fails with no figure when a compilation fails, a bench stops before its end marker or its log holds a line that the parser does not know.

The self-checking bench (benches/logic/wake_sequencer_tb.sv) runs the RTL beside a reference model (benches/logic/wake_sequencer_model.sv). We wrote the model from the behaviour above rather than from the RTL. It has no clock gate and no down-counter. It keeps one more wake stage and enables when the synchronised wake has been high at two edges, and it counts the cycles since the last start (the enable or a direction change) and compares that count with the hold it loaded. The outputs of both are compared at every falling clock edge. On top of that, an observer samples the outputs 0.5 ns after every rising edge. It checks that each start sets boost and ready from the hold_cycles sampled at that edge, that bias_dir moves only with bias_en high, and that each boost lasts hold_cycles * 20 ns from its start, and it records the edges of the last enable, start and release. The bench also checks that an output moves only on a rising clock edge or an asserted reset, and checks the shared timing above and the 3.0 us direction change to the nanosecond.

The directed part covers these cases:

- hold_cycles of 0, 1, 2, 100, 254 and 255, each held to ready
- wake dropped after every edge count from the request through boost, release and clearing, and raised again after gaps of zero to five edges
- reset asserted after every edge count in both clock phases, with dir at either value
- dir flipped after every edge count of a wake (synchroniser, enable, boost, release and read mode) at hold_cycles of 0, 1, 3 and 100
- dir flipped while wake is low, at every 1 ns offset of the clock period, one to three edges ahead of the request and earlier in the request's own cycle, at hold_cycles of 0, 3 and 100
- dir flipped around a wake drop while bias_en is still high, and twice in power-down, before the next wake
- five flips in a row with gaps of one to six edges, starting in the boost or in read mode, then a flip and flip back inside one period, which must not be sampled

For each direction case the bench checks, apart from the model, that bias_en rose at the fourth edge after the request, the edge of the last start, the number of restarts and the release edge. A flip that dir_meta takes at the second edge of the wake or earlier must be loaded by the enable, and any later one restarts the hold three edges after the flip. A seeded random run of 200,000 cycles follows, with wake and dir toggles, short wake and dir pulses, hold_cycles changed at any time and reset pulses. At the end, coverage checks require at least 20 dir flips in each state (asleep, waking, boosted, reading and clearing), 100 restarts in the boost and 100 in read mode, and 20 direction changes at hold_cycles = 0. Stimulus changes at least 1 ns away from a rising clock edge, so the model and the RTL sample the same inputs.

The reset test (benches/logic/wake_sequencer_reset_tb.sv) starts with the clock running and wake, dir and hold_cycles unknown, asserts reset, and then fails on any unknown (x or z) output at every half cycle and every output change. It runs through reset held with unknown inputs, resets in the boost, in read mode and in a boost restarted by a direction change, and a seeded random run of 50,000 cycles with wake and dir toggles and reset pulses of any width and phase.

The seeds are 1723 (self-checking bench) and 4099 (reset test), written in the bench files. The self-checking bench also takes `+seed=N`.

| Bench | Checks | Failures |
|---|---|---|
| wake_sequencer_tb | 863,173 | 0 |
| wake_sequencer_reset_tb | 105,718 | 0 |

These come from the logic bench on the RTL, Icarus 13. The run takes about 11 s.

On a copy with its patch applied, each planted fault below fails the logic bench, and the clean copy reports no failure.

| Fault | Change | Failures | First failure |
|---|---|---|---|
| tests/faults/release_off_by_one.patch | boost released one cycle late | 3,299 | shared timing, boost still high at 2270 ns |
| tests/faults/dir_change_no_restart.patch | a direction change updates bias_dir without restarting the hold | 13,636 (1 of them in the reset test) | shared direction change, bias_dir moved at 3050 ns with boost low and ready high |

## Flow

`make flow` or `signoff sim signoff/hoist.toml flow --corner tt -j 2` runs flow/run.py. It runs the stock ORFS flow from $FLOW_HOME on rtl/wake_sequencer.sv with flow/config.mk and flow/constraint.sdc, into build/flow, and then judges the routed design. It prints `violations`, `slack_slow_ns` and `slack_fast_ns`, and fails with no figure when a step fails or a report can't be read.

The flow repairs at two corners (CORNERS = slow fast) with sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95, and a hold margin of 0.15 ns. The die is 50 um square. The constraints give a 20 ns clock with 0.25 ns of uncertainty and 4 ns of input and output delay on rst_n, hold_cycles and the outputs. wake and dir are false-pathed into their synchronisers.

Timing is then taken from the routed netlist with the OpenRCX parasitics of the final step, with one corner's Liberty loaded at a time, propagated clocks and a derate of 0.95 early and 1.05 late. The figure at each corner is the worst slack of every check (setup, hold, recovery, removal and the clock-gating checks). The script fails if any of the path groups clk, gated clock and asynchronous is missing, if a net that reaches a load has no parasitics, or if an endpoint other than the two synchroniser inputs is unconstrained. violations is the router's final DRC count, which must agree with its report, plus the antenna violations that check_antennas finds on the final database.

### The clock gate in the flow

Yosys maps the gate latch through ORFS's latch map to sky130_fd_sc_hd__dlxtn_1, with the clock on GATE_N, and the AND gate to sky130_fd_sc_hd__and2_1. The synthesised netlist has 77 cells (816 um2), 18 of them dfrtp_1. It had 74 cells (759 um2) and 13 dfrtp_1 before the direction input. No change to the RTL was needed for the latch.

Both tools see the gated clock. OpenSTA propagates clk through the AND gate to the fifteen gated flip-flops and infers a clock-gating check at the AND gate's enable input (path group gated clock), with setup against the rising clock edge and hold against the falling one. The flow's hold repair treats that check like any other, and in the current layout it placed a delay cell between the latch and the AND gate. Left to its defaults, clock tree synthesis also traced through the AND gate, but it put eight clkbuf_8 ahead of the gate, and those toggle in power-down (see the design failures). The flow therefore builds a tree on state_clk only, from clkbuf_1 and clkbuf_2, and the clock port drives the synchroniser, the gate latch and the AND gate directly.

### Results

| Check | slow (ss_100C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| Setup | 5.720 ns | 8.528 ns |
| Hold | 1.006 ns | 0.145 ns |
| Clock-gating setup | 7.789 ns | 9.097 ns |
| Clock-gating hold | 1.308 ns | 0.246 ns |
| Recovery | 15.160 ns | 15.483 ns |
| Removal | 2.866 ns | 3.492 ns |
| Worst (the figure) | 1.006 ns | 0.145 ns |

Routing DRC and antenna violations are both 0. The layout holds 118 cells besides fill and taps, 35 of them timing-repair buffers, and 1,249 um2 of cells (84% of the core). Before the direction input it held 96 cells and about 980 um2, and the worst slack was 1.089 ns (slow) and 0.152 ns (fast). These come from the flow bench on the routed layout with its extracted parasitics. One run took 163 s of wall time and 203 s of CPU time on 2 cores.

The script also reports the power-down draw from OpenSTA's power report of the same netlist at ff_100C_1v95, with the clock at 50 MHz, wake low and the gate closed. It gives 7.97 uW, 4.09 uA from 1.95 V (3.94 uA before the direction input), nearly all of it in the two wake synchroniser flip-flops and the gate latch. The charge of the clock pins themselves comes from whatever drives clk and is not counted. Note that the channel benches run the synthesised netlist, which has neither this layout's clock tree nor its hold buffers.
