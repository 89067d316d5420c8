// Bias with start-up

module bias_model
  import model_params::*;
(
  input  logic bias_en,
  output logic bias_ok
);

  initial bias_ok = 1'b0;

  always @(posedge bias_en) begin
    #((bias_start_s + start_shift_s) * 1e9);
    if (bias_en) bias_ok = 1'b1;
  end

  always @(negedge bias_en) bias_ok = 1'b0;

endmodule
