`timescale 1ns/1fs
// Logic, behavioural ring and dividers for d_cosim

module settle_cosim
  import model_params::*;
(
  input  logic [41:0] inputs,
  output logic [25:0] outputs
);

  // vctrl arrives as a 16-bit word of this LSB, from a bank of threshold bits in the deck,
  // registered on the deck's sampling clock
  localparam real VCTRL_LSB = 2.0 / 65536.0;

  logic        ready;
  logic        banded;
  real         delay;
  logic [2:0]  kept_band;
  string       path;
  real         vctrl;
  logic        fb;
  logic        count8;
  logic        div8;
  logic        div32;
  logic        ref_g;
  logic        fb_g;
  logic        inj;
  logic        own;
  logic        samp;
  logic        early;
  logic        late_first;
  logic [2:0]  band;
  logic [4:0]  trim;
  logic        inj_en;
  logic        pump_on;
  logic        clamp;
  logic        bias_en;
  logic        lock;
  logic        lol;
  logic [2:0]  step;

  // The deck has no use for read data, the count or the status flags.
  // verilator lint_off UNUSEDSIGNAL
  logic [15:0] read_data;
  logic        search_done;
  logic [12:0] count;
  logic        count_valid;
  logic        lor;
  logic        rate_error;
  logic        cal_fail;
  // verilator lint_on UNUSEDSIGNAL

  // Read the ring's parameters named by the deck's sim_args
  initial begin
    ready = 1'b0;
    if (!$value$plusargs("params+%s", path)) $fatal(1, "settle_cosim: +params+FILE missing");
    // The deck's d_cosim instance delays every output by +delay+ s, and the ring places its
    // window's edges as far ahead.
    if (!$value$plusargs("delay+%f", delay) || !(delay > 0.0)) $fatal(1, "settle_cosim: +delay+SECONDS missing");
    output_lead_s = delay;
    load(path);
    if (rows == 0) $fatal(1, "settle_cosim: %s holds no injection rows", path);
    ready = 1'b1;
  end

  always_comb vctrl = (real'(inputs[15:0]) + 0.5) * VCTRL_LSB;

  // Follow the band to bands that carry a ring table
  // The parameters hold the kept band alone, and the logic passes through its reset band
  // before the preset is written, while injection and the pump are off. The ring waits for
  // the first band with a table.
  initial banded = 1'b0;
  always @(band or ready)
    if (ready && ring_band[band]) begin
      kept_band = band;
      banded    = 1'b1;
    end

  mdll_logic core (
    .rst_n       (inputs[41]),
    .ref_clk     (inputs[40]),
    .div8        (div8),
    .div32       (div32),
    .bb          (inputs[38]),
    .early       (early),
    .late_first  (late_first),
    .reg_clk     (inputs[37]),
    .reg_en      (inputs[36]),
    .reg_we      (inputs[35]),
    .reg_addr    (inputs[34:32]),
    .reg_wdata   (inputs[31:16]),
    .reg_rdata   (read_data),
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

  ring_model ring (
    .bias_ok    (ready && banded && inputs[15:0] != '0),
    .vctrl      (vctrl),
    .band       (kept_band),
    .ref_in     (inputs[39]),
    .count8     (count8),
    .rate_scale (1.0),
    .free_rate  (0.0),
    .fb         (fb),
    .ref_g      (ref_g),
    .fb_g       (fb_g),
    .inj        (inj),
    .own        (own),
    .early      (early),
    .late_first (late_first),
    .samp       (samp)
  );

  seldiv_model select (
    .fb     (fb),
    .inj_en (inj_en),
    .count8 (count8),
    .div8   (div8)
  );

  div4_model divider (
    .div8  (div8),
    .div32 (div32)
  );

  // Hold the outputs low for the first 100 ps: the logic's reset values at time zero would come
  // before d_cosim's first step, which it cannot cut back.
  logic started;
  initial begin
    started = 1'b0;
    #(0.1) started = 1'b1;
  end

  assign outputs = started ? {band, trim, inj_en, pump_on, clamp, bias_en, lock, lol, step,
                              ref_g, fb_g, inj, own, samp, early, late_first, div8, div32} : '0;

endmodule
