`timescale 1ns/1ps
// Co-simulation wrapper

module mdll_cosim (
  input  logic [9:0]  inputs,
  output logic [28:0] outputs
);

  mdll_logic core (
    .rst_n       (inputs[9]),
    .ref_clk     (inputs[8]),
    .div32       (inputs[7]),
    .bb          (inputs[6]),
    .early       (inputs[5]),
    .late_first  (inputs[4]),
    .band_preset (inputs[3:1]),
    .trim_fast   (inputs[0]),
    .band        (outputs[28:26]),
    .trim        (outputs[25:21]),
    .inj_en      (outputs[20]),
    .pump_on     (outputs[19]),
    .clamp       (outputs[18]),
    .bias_en     (outputs[17]),
    .lock        (outputs[16]),
    .lol         (outputs[15]),
    .search_done (outputs[14]),
    .count       (outputs[13:1]),
    .count_valid (outputs[0])
  );

endmodule
