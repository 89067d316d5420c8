`timescale 1ns/1ps
// Co-simulation wrapper

module mdll_cosim (
  input  logic [28:0] inputs,
  output logic [31:0] outputs
);

  // The benches have no use for read data or the status flags. d_cosim
  // mangles a vector wider than 32 bits, so the flags stay inside.
  // verilator lint_off UNUSEDSIGNAL
  logic [15:0] read_data;
  logic        lor;
  logic        rate_error;
  logic        cal_fail;
  // verilator lint_on UNUSEDSIGNAL

  mdll_logic core (
    .rst_n       (inputs[28]),
    .ref_clk     (inputs[27]),
    .div8        (inputs[26]),
    .div32       (inputs[25]),
    .bb          (inputs[24]),
    .early       (inputs[23]),
    .late_first  (inputs[22]),
    .reg_clk     (inputs[21]),
    .reg_en      (inputs[20]),
    .reg_we      (inputs[19]),
    .reg_addr    (inputs[18:16]),
    .reg_wdata   (inputs[15:0]),
    .reg_rdata   (read_data),
    .band        (outputs[31:29]),
    .trim        (outputs[28:24]),
    .inj_en      (outputs[23]),
    .pump_on     (outputs[22]),
    .clamp       (outputs[21]),
    .bias_en     (outputs[20]),
    .lock        (outputs[19]),
    .lol         (outputs[18]),
    .search_done (outputs[17]),
    .step        (outputs[16:14]),
    .count       (outputs[13:1]),
    .count_valid (outputs[0]),
    .lor         (lor),
    .rate_error  (rate_error),
    .cal_fail    (cal_fail)
  );

endmodule
