// Wake sequencer of the Hoist read channel.
// wake and dir each pass a two-flip-flop synchroniser. Once both are through, bias_en
// and boost rise together, bias_dir takes the direction and a down-counter loads
// hold_cycles. When the count reaches zero, boost falls and ready rises, and a
// direction change while bias_en is high restarts the hold in the same way. Dropping
// wake clears bias_en, boost and ready, and while wake is low every flip-flop but
// the wake synchroniser runs from a gated clock, so the power-down current stays low.

module wake_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic       dir,
    input  logic [7:0] hold_cycles,
    output logic       bias_en,
    output logic       bias_dir,
    output logic       boost,
    output logic       ready
);

  // wake synchroniser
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

  // Clock gate. It opens from the first wake stage, so that the direction
  // synchroniser samples from the edge at which wake_sync rises. It stays open for
  // one edge after wake falls, so that the outputs are cleared before the clock stops.
  logic gate_enable, gate_latched, state_clk;

  assign gate_enable = wake_meta | wake_sync | bias_en;

  always_latch begin
    if (!clk) gate_latched = gate_enable;
  end

  assign state_clk = clk & gate_latched;

  // Direction synchroniser. dir_valid rises once dir_sync holds a sample taken
  // since the gate opened. Loading bias_dir any earlier would take the direction
  // of the last wake and restart the hold two cycles later.
  // wake_sync rises on the clock edge that the gated clock first passes, so
  // dir_valid could take the new value there through the AND gate's delay.
  // gate_seen is still low on that edge and holds dir_valid down.
  logic dir_meta, dir_sync, dir_valid, gate_seen;

  always_ff @(posedge state_clk or negedge rst_n) begin
    if (!rst_n) begin
      dir_meta  <= 1'b0;
      dir_sync  <= 1'b0;
      gate_seen <= 1'b0;
      dir_valid <= 1'b0;
    end else begin
      dir_meta  <= dir;
      dir_sync  <= dir_meta;
      gate_seen <= wake_meta;
      dir_valid <= wake_sync & gate_seen;
    end
  end

  // bias, direction, boost and hold count
  logic [7:0] count;
  logic       start;

  assign start = bias_en ? dir_sync != bias_dir : dir_valid;

  always_ff @(posedge state_clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en  <= 1'b0;
      bias_dir <= 1'b0;
      boost    <= 1'b0;
      ready    <= 1'b0;
      count    <= 8'd0;
    end else if (!wake_sync) begin
      bias_en <= 1'b0;
      boost   <= 1'b0;
      ready   <= 1'b0;
      count   <= 8'd0;
    end else if (start) begin
      bias_en  <= 1'b1;
      bias_dir <= dir_sync;
      boost    <= hold_cycles != 8'd0;
      ready    <= hold_cycles == 8'd0;
      count    <= hold_cycles;
    end else if (boost) begin
      count <= count - 8'd1;
      if (count == 8'd1) begin
        boost <= 1'b0;
        ready <= 1'b1;
      end
    end
  end

endmodule
