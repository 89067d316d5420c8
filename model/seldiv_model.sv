// Select counter and divide-by-8

module seldiv_model (
  input  logic fb,
  input  logic inj_en,
  output logic count8,
  output logic div8
);

  localparam real CLOCK_TO_Q = 0.05;

  logic [2:0] state = 3'd0;

  // Count on fb falling, window on state 7 while injection is enabled
  always @(negedge fb) begin
    state  <= #(CLOCK_TO_Q) state + 3'd1;
    count8 <= #(CLOCK_TO_Q) (state == 3'd6) && inj_en;
    div8   <= #(CLOCK_TO_Q) (state >= 3'd3) && (state != 3'd7);
  end

  initial begin
    count8 = 1'b0;
    div8   = 1'b0;
  end

endmodule
