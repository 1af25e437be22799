// Self-checking testbench of the wake sequencer against its reference model
`timescale 1ns / 1ps

module wake_sequencer_tb;

  localparam int unsigned PERIOD = 20;
  localparam int unsigned FIRST_EDGE = 10;
  localparam int unsigned RANDOM_CYCLES = 200000;
  localparam int unsigned PRINT_LIMIT = 20;

  // Stimulus changes at least this far from a rising clock edge, so that the
  // model and the RTL see the same sampled wake, dir and hold_cycles.
  localparam int unsigned GUARD = 1;

  // The observer samples the outputs this long after each rising edge, before
  // any stimulus can move.
  localparam realtime SAMPLE = 0.5;

  // a wake raised between two edges enables on the fourth edge after it
  localparam int unsigned ENABLE_EDGES = 4;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       wake = 1'b0;
  logic       dir = 1'b0;
  logic [7:0] hold_cycles = 8'd100;

  logic bias_en, bias_dir, boost, ready;
  logic model_bias_en, model_bias_dir, model_boost, model_ready;

  int unsigned checks = 0;
  int unsigned failures = 0;
  int seed = 1723;

  wake_sequencer dut (
      .clk, .rst_n, .wake, .dir, .hold_cycles,
      .bias_en, .bias_dir, .boost, .ready
  );

  wake_sequencer_model model (
      .clk, .rst_n, .wake, .dir, .hold_cycles,
      .bias_en(model_bias_en), .bias_dir(model_bias_dir), .boost(model_boost), .ready(model_ready)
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

  int unsigned edge_count = 0;

  always @(posedge clk) edge_count++;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= PRINT_LIMIT) $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  // model against RTL, mid-cycle
  always @(negedge clk) begin
    check({bias_en, bias_dir, boost, ready} === {model_bias_en, model_bias_dir, model_boost, model_ready},
          $sformatf("outputs bias_en bias_dir boost ready = %b%b%b%b, model %b%b%b%b",
                    bias_en, bias_dir, boost, ready, model_bias_en, model_bias_dir, model_boost, model_ready));
    check(!(boost && ready) && (bias_en || (!boost && !ready)),
          $sformatf("impossible output state %b%b%b", bias_en, boost, ready));
  end

  // Outputs move only on a rising clock edge or an asserted reset
  realtime last_clock_edge = -1.0;
  realtime last_reset = -1.0;

  always @(posedge clk) last_clock_edge = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  always @(bias_en or bias_dir or boost or ready) begin
    if ($realtime > 0.0)
      check($realtime == last_clock_edge || $realtime == last_reset,
            "an output moved away from a clock edge or reset");
  end

  // Observer, apart from the model. A start is the enable edge or a change of
  // bias_dir with bias_en high. It records the edge numbers of the last enable,
  // start and release, and times every boost from its start.
  logic [3:0] last_outputs = 4'b0000;
  bit reset_seen = 1'b0;
  bit boost_timed = 1'b0;
  realtime start_time;
  int unsigned start_hold;
  int unsigned enable_edge = 0, start_edge = 0, release_edge = 0, restarts = 0;
  int unsigned restarts_in_boost = 0, restarts_in_ready = 0, restarts_without_boost = 0;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(posedge clk) begin : observer
    int unsigned edge_hold;
    realtime edge_time;
    bit enable, restart;

    edge_hold = hold_cycles;
    edge_time = $realtime;
    #(SAMPLE);
    if (reset_seen || rst_n !== 1'b1) begin
      boost_timed = 1'b0;
    end else begin
      enable  = bias_en === 1'b1 && !last_outputs[3];
      restart = bias_en === 1'b1 && last_outputs[3] && bias_dir !== last_outputs[2];
      check(bias_dir === last_outputs[2] || bias_en === 1'b1,
            $sformatf("bias_dir moved to %b with bias_en low", bias_dir));

      if (enable || restart) begin
        check(boost === (edge_hold != 0) && ready === (edge_hold == 0),
              $sformatf("%s with boost %b ready %b at hold_cycles = %0d",
                        enable ? "bias_en rose" : "bias_dir changed", boost, ready, edge_hold));
        start_edge  = edge_count;
        start_time  = edge_time;
        start_hold  = edge_hold;
        boost_timed = boost === 1'b1;
        if (enable) enable_edge = edge_count;
        if (restart) begin
          restarts++;
          if (last_outputs[1]) restarts_in_boost++;
          if (last_outputs[0] && edge_hold != 0) restarts_in_ready++;
          if (edge_hold == 0) restarts_without_boost++;
        end
      end else if (boost_timed && boost !== 1'b1) begin
        if (bias_en === 1'b1) begin
          check(ready === 1'b1 && edge_time - start_time == start_hold * PERIOD,
                $sformatf("boost held %0.1f ns for hold_cycles = %0d, ready %b",
                          edge_time - start_time, start_hold, ready));
          release_edge = edge_count;
        end
        boost_timed = 1'b0;
      end
    end
    last_outputs = {bias_en, bias_dir, boost, ready};
    reset_seen = 1'b0;
  end

  // Direction flips counted by the state they meet, for the coverage checks at the end
  typedef enum int unsigned {ASLEEP, WAKING, BOOSTED, READING, CLEARING} phase_t;
  int unsigned flips[5] = '{0, 0, 0, 0, 0};

  always @(dir) begin
    if ($time > 0 && rst_n === 1'b1) begin
      if (!bias_en) flips[wake ? WAKING : ASLEEP]++;
      else if (!wake) flips[CLEARING]++;
      else flips[boost ? BOOSTED : READING]++;
    end
  end

  // stimulus helpers
  task automatic edges(input int unsigned count);
    repeat (count) @(posedge clk);
  endtask

  task automatic after_edge(input int unsigned count, input int unsigned offset);
    edges(count);
    #(offset);
  endtask

  task automatic at_edge(input int unsigned number);
    check(edge_count < number, $sformatf("bench asked for edge %0d at edge %0d", number, edge_count));
    wait (edge_count >= number);
    #(GUARD);
  endtask

  task automatic expect_outputs(input logic [2:0] expected, input string what);
    check({bias_en, boost, ready} === expected,
          $sformatf("%s: bias_en boost ready = %b%b%b, expected %b", what, bias_en, boost, ready, expected));
    if (expected[2])
      check(bias_dir === dir, $sformatf("%s: bias_dir = %b with dir = %b", what, bias_dir, dir));
  endtask

  task automatic settle_idle;
    wake = 1'b0;
    after_edge(5, 3);
    expect_outputs(3'b000, "idle after wake low");
  endtask

  task automatic clear_record;
    enable_edge = 0;
    start_edge = 0;
    release_edge = 0;
    restarts = 0;
  endtask

  // Wake raised 5 ns after an edge, whose number is returned, with a fresh record
  task automatic request(input int unsigned hold, output int unsigned mark);
    hold_cycles = hold;
    after_edge(1, 5);
    mark = edge_count;
    clear_record();
    wake = 1'b1;
  endtask

  // The record of a wake requested after edge mark: enabled on time, last started
  // at edge mark + start after the given number of restarts, then released.
  task automatic expect_record(input int unsigned mark, input int unsigned start, input int unsigned hold,
                               input int unsigned restart_count, input string what);
    check(enable_edge == mark + ENABLE_EDGES,
          $sformatf("%s: bias_en rose at edge %0d of the wake, not %0d", what, enable_edge - mark, ENABLE_EDGES));
    check(start_edge == mark + start,
          $sformatf("%s: last start at edge %0d of the wake, not %0d", what, start_edge - mark, start));
    check(restarts == restart_count,
          $sformatf("%s: %0d restarts, not %0d", what, restarts, restart_count));
    if (hold == 0)
      check(release_edge == 0, $sformatf("%s: boost released with hold_cycles = 0", what));
    else
      check(release_edge == mark + start + hold,
            $sformatf("%s: ready at edge %0d of the wake, not %0d", what, release_edge - mark, start + hold));
    expect_outputs(3'b101, what);
  endtask

  task automatic reset_pulse(input int unsigned offset, input int unsigned width);
    @(posedge clk);
    #(offset);
    rst_n = 1'b0;
    #(GUARD);
    expect_outputs(3'b000, "asynchronous reset");
    check(bias_dir === 1'b0, "bias_dir cleared by reset");
    check({model_bias_en, model_bias_dir, model_boost, model_ready} === 4'b0000, "model cleared by reset");
    #(width);
    rst_n = 1'b1;
  endtask

  // Shared timing: wake at 0.2 us, enable at 0.27 us, release at 2.27 us, then a
  // direction change at 3.0 us, which restarts the hold at 3.05 us until 5.05 us.
  // The edges are read from the observer's record, so that a design that never
  // moves an output still brings the bench to its end.
  function automatic int unsigned edge_time(input int unsigned number);
    return FIRST_EDGE + (number - 1) * PERIOD;
  endfunction

  function automatic string when(input int unsigned number);
    if (number == 0) return "never";
    return $sformatf("at %0d ns", edge_time(number));
  endfunction

  task automatic shared_timing;
    hold_cycles = 8'd100;
    clear_record();
    #(200 - $realtime);
    wake = 1'b1;
    #(270 + GUARD - $realtime);
    expect_outputs(3'b110, "enable edge");
    check(edge_time(enable_edge) == 270, $sformatf("bias_en rose %s, not at 270 ns", when(enable_edge)));
    #(2270 + GUARD - $realtime);
    expect_outputs(3'b101, "release edge");
    check(edge_time(release_edge) == 2270, $sformatf("boost fell %s, not at 2270 ns", when(release_edge)));

    #(3000 - $realtime);
    dir = 1'b1;
    #(3050 + GUARD - $realtime);
    check(bias_dir === 1'b1 && boost === 1'b1 && ready === 1'b0,
          $sformatf("bias_dir %b boost %b ready %b at 3050 ns, expected the restart", bias_dir, boost, ready));
    check(restarts == 1 && edge_time(start_edge) == 3050,
          $sformatf("%0d restarts, the last %s, not one at 3050 ns", restarts, when(start_edge)));
    #(5050 + GUARD - $realtime);
    expect_outputs(3'b101, "release after the direction change");
    check(edge_time(release_edge) == 5050,
          $sformatf("boost fell %s after the direction change, not at 5050 ns", when(release_edge)));
    settle_idle();
    dir = 1'b0;
  endtask

  // every hold value of interest, held to ready
  task automatic hold_values;
    int unsigned values[6] = '{0, 1, 2, 100, 254, 255};
    int unsigned mark;
    foreach (values[i]) begin
      request(values[i], mark);
      after_edge(values[i] + 8, 7);
      expect_record(mark, ENABLE_EDGES, values[i], 0, $sformatf("ready at hold_cycles = %0d", values[i]));
      settle_idle();
    end
  endtask

  // Wake dropped after every count of edges from the request, through the
  // synchroniser, the boost, the release and into the clearing edges.
  task automatic wake_drops(input int unsigned hold);
    for (int unsigned drop = 0; drop <= hold + 7; drop++) begin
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
      after_edge(hold + 6, 2);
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
      after_edge(hold + 7, 1);
      expect_outputs(3'b101, $sformatf("ready again after a gap of %0d edges", gap));
      settle_idle();
    end
  endtask

  // Reset asserted after every count of edges from the request, in the high
  // and in the low clock phase, with wake kept high through it and dir in
  // either direction.
  task automatic resets(input int unsigned hold);
    for (int unsigned phase = 0; phase < 2; phase++) begin
      for (int unsigned at = 0; at <= hold + 6; at++) begin
        hold_cycles = hold;
        dir = (at / 2 + phase) % 2;
        after_edge(1, 5);
        wake = 1'b1;
        edges(at);
        reset_pulse(phase ? 13 : 3, 7 + PERIOD * (at % 3));
        after_edge(hold + 7, 3);
        expect_outputs(3'b101, $sformatf("ready after a reset at edge %0d", at));
        settle_idle();
      end
    end

    // reset while clearing after a wake drop
    for (int unsigned at = 0; at < 4; at++) begin
      hold_cycles = hold;
      after_edge(1, 5);
      wake = 1'b1;
      after_edge(hold + 5, 5);
      wake = 1'b0;
      edges(at);
      reset_pulse(3 + 10 * (at % 2), 5);
      after_edge(4, 3);
      expect_outputs(3'b000, $sformatf("idle after a reset in clearing edge %0d", at));
    end
    dir = 1'b0;
  endtask

  // Direction flipped after every count of edges from the request: in the
  // synchroniser, at the enable, through the boost, at the release and in read
  // mode. A flip that dir_meta takes at the second edge or earlier is loaded by
  // the enable; any later one restarts the hold three edges after the flip.
  task automatic direction_in_every_state(input int unsigned hold);
    int unsigned mark, start;
    for (int unsigned at = 0; at <= hold + 8; at++) begin
      request(hold, mark);
      after_edge(at, 3 + at % 15);
      dir = !dir;
      start = at + 3 > ENABLE_EDGES ? at + 3 : ENABLE_EDGES;
      at_edge(mark + start + hold + 2);
      expect_record(mark, start, hold, start > ENABLE_EDGES,
                    $sformatf("dir flipped after edge %0d of the wake, hold_cycles = %0d", at, hold));
      settle_idle();
    end
  endtask

  // Direction flipped while wake is low, at every offset within the clock
  // period, one to three edges before the request and earlier in the request's
  // own cycle. The next wake must load it at the enable, on time and with no
  // restart, so its length is unchanged.
  task automatic direction_while_asleep(input int unsigned hold);
    int unsigned mark;
    for (int unsigned ahead = 0; ahead <= 3; ahead++) begin
      for (int unsigned offset = GUARD; offset <= PERIOD - GUARD; offset++) begin
        if (ahead == 0 && offset >= 10) continue;
        hold_cycles = hold;
        after_edge(1, offset);
        dir = !dir;
        if (ahead == 0) #(10 - offset);
        else after_edge(ahead, 10);
        mark = edge_count;
        clear_record();
        wake = 1'b1;
        at_edge(mark + ENABLE_EDGES + hold + 2);
        expect_record(mark, ENABLE_EDGES, hold, 0,
                      $sformatf("dir flipped %0d edges ahead the request at offset %0d ns", ahead, offset));
        settle_idle();
      end
    end
  endtask

  // Direction flipped around a wake drop, while bias_en is still high, and
  // twice in power-down. None of it may restart the next wake.
  task automatic direction_while_clearing(input int unsigned hold);
    int unsigned mark;
    for (int unsigned at = 0; at <= 4; at++) begin
      hold_cycles = hold;
      after_edge(1, 5);
      wake = 1'b1;
      after_edge(ENABLE_EDGES + hold + 1, 5);
      wake = 1'b0;
      after_edge(at, 7 + at);
      dir = !dir;
      after_edge(5, 3);
      expect_outputs(3'b000, $sformatf("idle after dir flipped at edge %0d of the drop", at));
      after_edge(3, 4);
      dir = !dir;
      after_edge(2, 9);
      dir = !dir;
      request(hold, mark);
      at_edge(mark + ENABLE_EDGES + hold + 2);
      expect_record(mark, ENABLE_EDGES, hold, 0,
                    $sformatf("wake after dir flipped at edge %0d of the drop", at));
      settle_idle();
    end
  endtask

  // Five direction changes in a row, gaps of one to six edges, starting in the
  // boost or in read mode, then a flip and flip back inside one period, which
  // the synchroniser never samples.
  task automatic repeated_directions(input int unsigned hold);
    int unsigned mark, last;
    for (int unsigned first = ENABLE_EDGES; first <= ENABLE_EDGES + hold + 2; first += hold / 2 + 1) begin
      for (int unsigned gap = 1; gap <= 6; gap++) begin
        request(hold, mark);
        after_edge(first, 4);
        for (int unsigned flip = 0; flip < 5; flip++) begin
          if (flip > 0) after_edge(gap, 2 + 3 * flip);
          dir = !dir;
          last = edge_count - mark;
        end
        at_edge(mark + last + 3 + hold + 2);
        expect_record(mark, last + 3, hold, 5,
                      $sformatf("five flips %0d edges apart from edge %0d, hold_cycles = %0d", gap, first, hold));

        after_edge(1, 4);
        dir = !dir;
        #(8);
        dir = !dir;
        after_edge(4, 3);
        check(restarts == 5 && boost === 1'b0,
              $sformatf("a flip inside one period restarted the hold (%0d restarts)", restarts));
        settle_idle();
      end
    end
  endtask

  // Seeded random sequences: wake and dir toggles and short pulses, hold_cycles
  // changed at any time, and rare reset pulses.
  int unsigned favourite_holds[5] = '{0, 1, 2, 100, 255};

  function automatic int unsigned pick(input int unsigned range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic random_sequences;
    int unsigned draw, wake_toggle, dir_toggle;
    for (int unsigned cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      // short and long wake periods in turn, so that long holds also finish,
      // and frequent and rare direction changes on their own period
      wake_toggle = (cycle / 10000) % 2 ? 4 : 40;
      dir_toggle = (cycle / 7000) % 3 == 0 ? 12 : 2;

      @(posedge clk);
      #(GUARD + pick(PERIOD - 3 * GUARD));
      draw = pick(1000);
      if (draw < wake_toggle) begin
        wake = !wake;
      end else if (draw >= 500 && draw < 500 + dir_toggle) begin
        dir = !dir;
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
      end else if (draw >= 916 && draw < 917) begin
        dir = !dir;
        #(GUARD);
        dir = !dir;
      end
    end
  endtask

  // Coverage of the direction changes, as checks
  task automatic direction_coverage;
    string names[5] = '{"asleep", "waking", "boosted", "reading", "clearing"};
    foreach (flips[i])
      check(flips[i] >= 20, $sformatf("only %0d direction flips while %s", flips[i], names[i]));
    check(restarts_in_boost >= 100, $sformatf("only %0d restarts in the boost", restarts_in_boost));
    check(restarts_in_ready >= 100, $sformatf("only %0d restarts in read mode", restarts_in_ready));
    check(restarts_without_boost >= 20,
          $sformatf("only %0d direction changes at hold_cycles = 0", restarts_without_boost));
  endtask

  // watchdog, far beyond the planned cycles
  initial begin
    #(PERIOD * (RANDOM_CYCLES + 600000));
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
    direction_in_every_state(0);
    direction_in_every_state(1);
    direction_in_every_state(3);
    direction_in_every_state(100);
    direction_while_asleep(0);
    direction_while_asleep(3);
    direction_while_asleep(100);
    direction_while_clearing(0);
    direction_while_clearing(3);
    direction_while_clearing(100);
    repeated_directions(0);
    repeated_directions(2);
    repeated_directions(100);
    random_sequences();
    settle_idle();
    direction_coverage();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end of bench wake_sequencer_tb");
    $finish;
  end

endmodule
