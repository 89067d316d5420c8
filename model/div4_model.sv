// Divide-by-4

module div4_model (
  input  logic div8,
  output logic div32
);

  localparam real CLOCK_TO_Q = 0.05;

  logic [1:0] state = 2'd0;

  always @(posedge div8) begin
    state <= #(CLOCK_TO_Q) state + 2'd1;
    div32 <= #(CLOCK_TO_Q) (state == 2'd0 || state == 2'd3);
  end

  initial div32 = 1'b0;

endmodule
