`timescale 1ns/1ps
// Co-simulation wrapper

module mdll_cosim (
  input  logic [28:0] inputs,
  output logic [34:0] outputs
);

  // The bench has no use for read data.
  // verilator lint_off UNUSEDSIGNAL
  logic [15:0] read_data;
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
    .band        (outputs[34:32]),
    .trim        (outputs[31:27]),
    .inj_en      (outputs[26]),
    .pump_on     (outputs[25]),
    .clamp       (outputs[24]),
    .bias_en     (outputs[23]),
    .lock        (outputs[22]),
    .lol         (outputs[21]),
    .search_done (outputs[20]),
    .step        (outputs[19:17]),
    .count       (outputs[16:4]),
    .count_valid (outputs[3]),
    .lor         (outputs[2]),
    .rate_error  (outputs[1]),
    .cal_fail    (outputs[0])
  );

endmodule
