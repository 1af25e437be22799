// Self-checking testbench of the wake sequencer against its reference model
`timescale 1ns / 1ps

module wake_sequencer_tb;

  localparam int unsigned PERIOD = 20;
  localparam int unsigned FIRST_EDGE = 10;
  localparam int unsigned RANDOM_CYCLES = 200000;
  localparam int unsigned PRINT_LIMIT = 20;

  // Stimulus changes at least this far from a rising clock edge, so that the
  // model and the RTL see the same sampled wake and hold_cycles.
  localparam int unsigned GUARD = 1;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       wake = 1'b0;
  logic [7:0] hold_cycles = 8'd100;

  logic bias_en, boost, ready;
  logic model_bias_en, model_boost, model_ready;

  int unsigned checks = 0;
  int unsigned failures = 0;
  int seed = 1723;

  wake_sequencer dut (
      .clk, .rst_n, .wake, .hold_cycles,
      .bias_en, .boost, .ready
  );

  wake_sequencer_model model (
      .clk, .rst_n, .wake, .hold_cycles,
      .bias_en(model_bias_en), .boost(model_boost), .ready(model_ready)
  );

  // 50 MHz, rising edges at 10 ns + k * 20 ns
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= PRINT_LIMIT) $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  // model against RTL, mid-cycle
  always @(negedge clk) begin
    check({bias_en, boost, ready} === {model_bias_en, model_boost, model_ready},
          $sformatf("outputs bias_en boost ready = %b%b%b, model %b%b%b",
                    bias_en, boost, ready, model_bias_en, model_boost, model_ready));
    check(!(boost && ready) && (bias_en || (!boost && !ready)),
          $sformatf("impossible output state %b%b%b", bias_en, boost, ready));
  end

  // Outputs move only on a rising clock edge or an asserted reset
  realtime last_clock_edge = -1.0;
  realtime last_reset = -1.0;

  always @(posedge clk) last_clock_edge = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  always @(bias_en or boost or ready) begin
    if ($realtime > 0.0)
      check($realtime == last_clock_edge || $realtime == last_reset,
            "an output moved away from a clock edge or reset");
  end

  // Boost length measured in time, apart from the model
  realtime enable_time;
  int unsigned enable_hold;
  bit boost_expected = 1'b0;

  always @(posedge bias_en) begin
    enable_time = $realtime;
    enable_hold = hold_cycles;
    #(GUARD);
    check(boost === (enable_hold != 0) && ready === (enable_hold == 0),
          $sformatf("bias_en rose with boost %b ready %b at hold_cycles = %0d", boost, ready, enable_hold));
    boost_expected = boost === 1'b1;
  end

  always @(negedge boost) begin
    if (boost_expected && rst_n) begin
      #(GUARD);
      if (bias_en === 1'b1 && rst_n)
        check(ready === 1'b1 && $realtime - GUARD - enable_time == enable_hold * PERIOD,
              $sformatf("boost held %0.1f ns for hold_cycles = %0d, ready %b",
                        $realtime - GUARD - enable_time, enable_hold, ready));
    end
    boost_expected = 1'b0;
  end

  // stimulus helpers
  task automatic edges(input int unsigned count);
    repeat (count) @(posedge clk);
  endtask

  task automatic after_edge(input int unsigned count, input int unsigned offset);
    edges(count);
    #(offset);
  endtask

  task automatic expect_outputs(input logic [2:0] expected, input string what);
    check({bias_en, boost, ready} === expected,
          $sformatf("%s: bias_en boost ready = %b%b%b, expected %b", what, bias_en, boost, ready, expected));
  endtask

  task automatic settle_idle;
    wake = 1'b0;
    after_edge(5, 3);
    expect_outputs(3'b000, "idle after wake low");
  endtask

  task automatic reset_pulse(input int unsigned offset, input int unsigned width);
    @(posedge clk);
    #(offset);
    rst_n = 1'b0;
    #(GUARD);
    expect_outputs(3'b000, "asynchronous reset");
    check({model_bias_en, model_boost, model_ready} === 3'b000, "model cleared by reset");
    #(width);
    rst_n = 1'b1;
  endtask

  // Shared timing: wake at 0.2 us, enable at 0.25 us, release at 2.25 us
  task automatic shared_timing;
    hold_cycles = 8'd100;
    #(200 - $time);
    wake = 1'b1;
    @(posedge bias_en);
    check($time == 250, $sformatf("bias_en rose at %0d ns, not 250 ns", $time));
    #(GUARD);
    expect_outputs(3'b110, "enable edge");
    @(negedge boost);
    check($time == 2250, $sformatf("boost fell at %0d ns, not 2250 ns", $time));
    #(GUARD);
    expect_outputs(3'b101, "release edge");
    settle_idle();
  endtask

  // every hold value of interest, held to ready
  task automatic hold_values;
    int unsigned values[6] = '{0, 1, 2, 100, 254, 255};
    foreach (values[i]) begin
      hold_cycles = values[i];
      after_edge(1, 4);
      wake = 1'b1;
      after_edge(values[i] + 8, 7);
      expect_outputs(3'b101, $sformatf("ready at hold_cycles = %0d", values[i]));
      settle_idle();
    end
  endtask

  // Wake dropped after every count of edges from the request, through the
  // synchroniser, the boost, the release and into the clearing edges.
  task automatic wake_drops(input int unsigned hold);
    for (int unsigned drop = 0; drop <= hold + 6; drop++) begin
      hold_cycles = hold;
      after_edge(1, 5);
      wake = 1'b1;
      after_edge(drop, 5 + drop % 9);
      wake = 1'b0;
      after_edge(4, 3);
      expect_outputs(3'b000, $sformatf("cleared after a drop at edge %0d", drop));
      settle_idle();
    end
  endtask

  // Wake requested again after low gaps of every length up to the clearing
  // time, plus a short low pulse between two edges that the synchroniser
  // never samples.
  task automatic repeated_wakes(input int unsigned hold);
    for (int unsigned gap = 0; gap <= 5; gap++) begin
      hold_cycles = hold;
      after_edge(1, 2);
      wake = 1'b1;
      after_edge(hold + 5, 2);
      if (gap == 0) begin
        #(3);
        wake = 1'b0;
        #(4);
        wake = 1'b1;
      end else begin
        wake = 1'b0;
        after_edge(gap, 6);
        wake = 1'b1;
      end
      after_edge(hold + 6, 1);
      expect_outputs(3'b101, $sformatf("ready again after a gap of %0d edges", gap));
      settle_idle();
    end
  endtask

  // Reset asserted after every count of edges from the request, in the high
  // and in the low clock phase, with wake kept high through it.
  task automatic resets(input int unsigned hold);
    for (int unsigned phase = 0; phase < 2; phase++) begin
      for (int unsigned at = 0; at <= hold + 5; at++) begin
        hold_cycles = hold;
        after_edge(1, 5);
        wake = 1'b1;
        edges(at);
        reset_pulse(phase ? 13 : 3, 7 + PERIOD * (at % 3));
        after_edge(hold + 6, 3);
        expect_outputs(3'b101, $sformatf("ready after a reset at edge %0d", at));
        settle_idle();
      end
    end

    // reset while clearing after a wake drop
    for (int unsigned at = 0; at < 4; at++) begin
      hold_cycles = hold;
      after_edge(1, 5);
      wake = 1'b1;
      after_edge(hold + 4, 5);
      wake = 1'b0;
      edges(at);
      reset_pulse(3 + 10 * (at % 2), 5);
      after_edge(4, 3);
      expect_outputs(3'b000, $sformatf("idle after a reset in clearing edge %0d", at));
    end
  endtask

  // Seeded random sequences: wake toggles and short pulses, hold_cycles
  // changed at any time, and rare reset pulses.
  int unsigned favourite_holds[5] = '{0, 1, 2, 100, 255};

  function automatic int unsigned pick(input int unsigned range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic random_sequences;
    int unsigned draw, toggle;
    for (int unsigned cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      // short and long wake periods in turn, so that long holds also finish
      toggle = (cycle / 10000) % 2 ? 4 : 40;

      @(posedge clk);
      #(GUARD + pick(PERIOD - 3 * GUARD));
      draw = pick(1000);
      if (draw < toggle) begin
        wake = !wake;
      end else if (draw >= 900 && draw < 908) begin
        hold_cycles = favourite_holds[pick(5)];
      end else if (draw >= 908 && draw < 912) begin
        hold_cycles = pick(256);
      end else if (draw >= 912 && draw < 914) begin
        rst_n = 1'b0;
        #(GUARD);
        expect_outputs(3'b000, "asynchronous reset in the random run");
        rst_n = 1'b1;
      end else if (draw >= 914 && draw < 916 && wake) begin
        wake = 1'b0;
        #(GUARD);
        wake = 1'b1;
      end
    end
  endtask

  // watchdog, far beyond the planned cycles
  initial begin
    #(PERIOD * (RANDOM_CYCLES + 400000));
    $display("watchdog: the bench did not reach its end");
    $fatal(1);
  end

  initial begin
    if ($value$plusargs("seed=%d", seed)) $display("seed %0d from the command line", seed);

    // from unknown to low at time zero, so the reset is an edge
    rst_n = 1'b0;
    #(5);
    rst_n = 1'b1;
    shared_timing();
    hold_values();
    wake_drops(3);
    wake_drops(100);
    repeated_wakes(0);
    repeated_wakes(1);
    repeated_wakes(100);
    resets(0);
    resets(2);
    resets(100);
    random_sequences();
    settle_idle();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end of bench wake_sequencer_tb");
    $finish;
  end

endmodule
