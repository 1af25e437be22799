// Reset test of the wake sequencer: no unknown output once reset has been asserted
`timescale 1ns / 1ps

module wake_sequencer_reset_tb;

  localparam int unsigned PERIOD = 20;
  localparam int unsigned FIRST_EDGE = 10;
  localparam int unsigned RANDOM_CYCLES = 50000;
  localparam int unsigned PRINT_LIMIT = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       wake = 1'bx;
  logic       dir = 1'bx;
  logic [7:0] hold_cycles = 8'bx;

  logic bias_en, bias_dir, boost, ready;

  int unsigned checks = 0;
  int unsigned failures = 0;
  int seed = 4099;
  bit reset_seen = 1'b0;

  wake_sequencer dut (
      .clk, .rst_n, .wake, .dir, .hold_cycles,
      .bias_en, .bias_dir, .boost, .ready
  );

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

  function automatic bit known(input logic [3:0] outputs);
    return ^outputs !== 1'bx;
  endfunction

  function automatic int unsigned pick(input int unsigned range);
    return $unsigned($random(seed)) % range;
  endfunction

  // known at every half cycle and at every output change once reset was seen
  always @(clk) begin
    #(1);
    if (reset_seen)
      check(known({bias_en, bias_dir, boost, ready}),
            $sformatf("unknown output bias_en bias_dir boost ready = %b%b%b%b", bias_en, bias_dir, boost, ready));
  end

  always @(bias_en or bias_dir or boost or ready) begin
    if (reset_seen)
      check(known({bias_en, bias_dir, boost, ready}),
            $sformatf("output moved to bias_en bias_dir boost ready = %b%b%b%b", bias_en, bias_dir, boost, ready));
  end

  task automatic expect_cleared(input string what);
    check({bias_en, bias_dir, boost, ready} === 4'b0000,
          $sformatf("%s: bias_en bias_dir boost ready = %b%b%b%b, expected 0000", what, bias_en, bias_dir, boost, ready));
  endtask

  // watchdog, far beyond the planned cycles
  initial begin
    #(PERIOD * (RANDOM_CYCLES + 100000));
    $display("watchdog: the bench did not reach its end");
    $fatal(1);
  end

  initial begin
    // Power-up: unknown inputs and state, clock running, no reset yet
    repeat (3) @(posedge clk);

    // reset in the high clock phase with the inputs still unknown
    #(4);
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #(1);
    expect_cleared("reset from an unknown state");

    // held through edges with unknown inputs
    repeat (4) begin
      @(posedge clk);
      #(1);
      expect_cleared("reset held with unknown inputs");
    end

    // released with known inputs, in the low clock phase
    wake = 1'b0;
    dir = 1'b1;
    hold_cycles = 8'd100;
    #(12);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #(2);
    expect_cleared("idle after reset");

    // a full wake, then reset in the boost and in ready
    wake = 1'b1;
    repeat (10) @(posedge clk);
    #(13);
    rst_n = 1'b0;
    #(1);
    expect_cleared("reset in boost");
    #(10);
    rst_n = 1'b1;
    repeat (110) @(posedge clk);
    #(3);
    check({bias_en, bias_dir, boost, ready} === 4'b1101, "ready after the reset in boost");
    rst_n = 1'b0;
    #(1);
    expect_cleared("reset in ready");
    rst_n = 1'b1;

    // a direction change in read mode, then reset in the restarted boost
    repeat (110) @(posedge clk);
    #(7);
    dir = 1'b0;
    repeat (5) @(posedge clk);
    #(3);
    check({bias_en, bias_dir, boost, ready} === 4'b1010, "boost after the direction change");
    rst_n = 1'b0;
    #(1);
    expect_cleared("reset in the restarted boost");
    rst_n = 1'b1;

    // Seeded random run with reset pulses of any width and phase
    for (int unsigned cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      @(posedge clk);
      #(1 + pick(PERIOD - 3));
      case (pick(100))
        0, 1, 2: wake = !wake;
        3: hold_cycles = pick(256);
        4: hold_cycles = pick(3);
        6, 7, 8: dir = !dir;
        5: begin
          rst_n = 1'b0;
          #(1);
          expect_cleared("reset pulse in the random run");
          #(pick(3 * PERIOD));
          rst_n = 1'b1;
        end
        default: ;
      endcase
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end of bench wake_sequencer_reset_tb");
    $finish;
  end

endmodule
