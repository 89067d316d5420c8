// Macro model with the logic

module mdll_model (
  input  logic        rst_n,
  input  logic        ref_in,
  input  logic        reg_clk,
  input  logic        reg_en,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  input  real         rate_scale,
  input  real         free_rate,
  input  logic        preset,
  input  real         preset_v,
  output logic        clk_out,
  output logic        lock,
  output logic        lol,
  output logic [2:0]  step,
  output logic [2:0]  band,
  output logic [4:0]  trim,
  output logic        inj_en,
  output logic        pump_on,
  output logic        lor,
  output logic        rate_error,
  output logic        cal_fail,
  output real         vctrl
);

  logic        div8;
  logic        div32;
  logic        bb;
  logic        early;
  logic        late_first;
  logic        ref_g;
  logic        fb_g;
  logic        clamp;
  logic        bias_en;
  logic        search_done;
  logic        count_valid;
  logic [12:0] count;

  macro_model macro (
    .ref_in     (ref_in),
    .bias_en    (bias_en),
    .band       (band),
    .trim       (trim),
    .inj_en     (inj_en),
    .pump_on    (pump_on),
    .clamp      (clamp),
    .rate_scale (rate_scale),
    .free_rate  (free_rate),
    .preset     (preset),
    .preset_v   (preset_v),
    .clk_out    (clk_out),
    .div8       (div8),
    .div32      (div32),
    .bb         (bb),
    .early      (early),
    .late_first (late_first),
    .ref_g      (ref_g),
    .fb_g       (fb_g),
    .vctrl      (vctrl)
  );

  mdll_logic logic_core (
    .rst_n       (rst_n),
    .ref_clk     (ref_in),
    .div8        (div8),
    .div32       (div32),
    .bb          (bb),
    .early       (early),
    .late_first  (late_first),
    .reg_clk     (reg_clk),
    .reg_en      (reg_en),
    .reg_we      (reg_we),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_rdata   (reg_rdata),
    .band        (band),
    .trim        (trim),
    .inj_en      (inj_en),
    .pump_on     (pump_on),
    .clamp       (clamp),
    .bias_en     (bias_en),
    .lock        (lock),
    .lol         (lol),
    .search_done (search_done),
    .step        (step),
    .count       (count),
    .count_valid (count_valid),
    .lor         (lor),
    .rate_error  (rate_error),
    .cal_fail    (cal_fail)
  );

endmodule
