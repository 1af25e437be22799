// Reference model of the wake sequencer, written from its stated behaviour
// rather than from the RTL. It counts the cycles elapsed since the last start
// (the enable edge or a direction change) and derives boost and ready from that
// count, and it has no clock gate, since a stopped state clock must look exactly
// like an idle one from the pins.

module wake_sequencer_model (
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

  logic [2:0] wake_samples;
  logic [1:0] dir_samples;
  logic       active;
  logic       direction;
  logic [8:0] elapsed;
  logic [7:0] hold;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_samples <= 3'b000;
      dir_samples  <= 2'b00;
      active       <= 1'b0;
      direction    <= 1'b0;
      elapsed      <= 9'd0;
      hold         <= 8'd0;
    end else begin
      wake_samples <= {wake_samples[1:0], wake};
      dir_samples  <= {dir_samples[0], dir};

      // The state edge sees the synchronised wake as it was. The direction
      // synchroniser only starts with the first wake stage, so the enable waits
      // for a second edge with the synchronised wake high (wake_samples[2]).
      if (!wake_samples[1]) begin
        active  <= 1'b0;
        elapsed <= 9'd0;
      end else if ((!active && wake_samples[2]) || (active && dir_samples[1] != direction)) begin
        active    <= 1'b1;
        direction <= dir_samples[1];
        elapsed   <= 9'd0;
        hold      <= hold_cycles;
      end else if (active && elapsed < 9'd256) begin
        elapsed <= elapsed + 9'd1;
      end
    end
  end

  assign bias_en  = active;
  assign bias_dir = direction;
  assign boost    = active && (elapsed < {1'b0, hold});
  assign ready    = active && (elapsed >= {1'b0, hold});

endmodule
