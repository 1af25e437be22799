// Wake sequencer of the Hoist read channel.
// A wake request passes a two-flip-flop synchroniser; then bias_en and boost rise
// together and a down-counter is loaded from hold_cycles. When the count reaches
// zero, boost falls and ready rises. Dropping wake clears all three on the next
// clock, and while wake is low every flip-flop but the synchroniser runs from a
// gated clock, so the power-down current stays low.

module wake_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic [7:0] hold_cycles,
    output logic       bias_en,
    output logic       boost,
    output logic       ready
);

  // synchroniser
  logic wake_meta, wake_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
    end else begin
      wake_meta <= wake;
      wake_sync <= wake_meta;
    end
  end

  // Clock gate. It stays open for one edge after wake falls, so that the
  // outputs are cleared before the state clock stops.
  logic gate_enable, gate_latched, state_clk;

  assign gate_enable = wake_sync | bias_en;

  always_latch begin
    if (!clk) gate_latched = gate_enable;
  end

  assign state_clk = clk & gate_latched;

  // bias, boost and hold count
  logic [7:0] count;

  always_ff @(posedge state_clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      boost   <= 1'b0;
      ready   <= 1'b0;
      count   <= 8'd0;
    end else if (!wake_sync) begin
      bias_en <= 1'b0;
      boost   <= 1'b0;
      ready   <= 1'b0;
      count   <= 8'd0;
    end else if (!bias_en) begin
      bias_en <= 1'b1;
      boost   <= hold_cycles != 8'd0;
      ready   <= hold_cycles == 8'd0;
      count   <= hold_cycles;
    end else if (boost) begin
      count <= count - 8'd1;
      if (count == 8'd1) begin
        boost <= 1'b0;
        ready <= 1'b1;
      end
    end
  end

endmodule
