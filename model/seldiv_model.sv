// Select counter and divide-by-8

module seldiv_model (
  input  logic fb,
  input  logic inj_en,
  output logic count8,
  output logic div8
);

  localparam real CLOCK_TO_Q = 0.05;

  // div8 comes through the Johnson counter's decode and its output buffer
  localparam real DIV8_DELAY = 0.37;

  logic [2:0] state = 3'd0;

  // Count on fb falling, window on state 7 while injection is enabled
  // div8 is high from the fall that enters state 6 to the one that enters
  // state 2, so it rises 6.5 ring cycles after the injected edge and falls
  // 2.5 cycles after it, plus its delay, as the select counter does.
  always @(negedge fb) begin
    state  <= #(CLOCK_TO_Q) state + 3'd1;
    count8 <= #(CLOCK_TO_Q) (state == 3'd6) && inj_en;
    div8   <= #(DIV8_DELAY) (state >= 3'd5) || (state == 3'd0);
  end

  initial begin
    count8 = 1'b0;
    div8   = 1'b0;
  end

endmodule
