// Reference model of the wake sequencer, written from its stated behaviour
// rather than from the RTL. It counts the cycles elapsed since the enable edge
// and derives boost and ready from that count, and it has no clock gate, since
// a stopped state clock must look exactly like an idle one from the pins.

module wake_sequencer_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic [7:0] hold_cycles,
    output logic       bias_en,
    output logic       boost,
    output logic       ready
);

  logic [1:0] synchroniser;
  logic       active;
  logic [8:0] elapsed;
  logic [7:0] hold;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      synchroniser <= 2'b00;
      active       <= 1'b0;
      elapsed      <= 9'd0;
      hold         <= 8'd0;
    end else begin
      synchroniser <= {synchroniser[0], wake};

      // the state edge sees the second synchroniser stage as it was
      if (!synchroniser[1]) begin
        active  <= 1'b0;
        elapsed <= 9'd0;
      end else if (!active) begin
        active  <= 1'b1;
        elapsed <= 9'd0;
        hold    <= hold_cycles;
      end else if (elapsed < 9'd256) begin
        elapsed <= elapsed + 9'd1;
      end
    end
  end

  assign bias_en = active;
  assign boost   = active && (elapsed < {1'b0, hold});
  assign ready   = active && (elapsed >= {1'b0, hold});

endmodule
