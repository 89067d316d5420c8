// Frame flag sampler

module frame_flags (
  input  logic clk,
  input  logic rst_n,
  input  logic bb,
  input  logic early,
  input  logic late_first,
  output logic bb_frame,
  output logic early_frame,
  output logic late_first_frame
);

  logic [2:0] captured;

  // Capture on the falling edge
  // The three flags change near the reference's rising edge and are settled
  // 3 ns after it, so the falling edge takes all of them from the same frame.
  // The rising-edge flop below is the second flop of the synchroniser.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      captured <= '0;
    else
      captured <= {bb, early, late_first};
  end

  // Re-time onto the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      {bb_frame, early_frame, late_first_frame} <= '0;
    else
      {bb_frame, early_frame, late_first_frame} <= captured;
  end

endmodule
