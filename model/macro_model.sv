// Analog blocks of the macro

module macro_model (
  input  logic       ref_in,
  input  logic       bias_en,
  input  logic [2:0] band,
  input  logic [4:0] trim,
  input  logic       inj_en,
  input  logic       pump_on,
  input  logic       clamp,
  input  real        rate_scale,
  input  real        free_rate,
  input  logic       preset,
  input  real        preset_v,
  output logic       clk_out,
  output logic       div8,
  output logic       div32,
  output logic       bb,
  output logic       early,
  output logic       late_first,
  output logic       ref_g,
  output logic       fb_g,
  output real        vctrl
);

  logic bias_ok;
  logic fb;
  logic count8;
  logic inj;
  logic own;
  logic up;
  logic dn;

  bias_model bias (
    .bias_en (bias_en),
    .bias_ok (bias_ok)
  );

  ring_model ring (
    .bias_ok    (bias_ok),
    .vctrl      (vctrl),
    .band       (band),
    .ref_in     (ref_in),
    .count8     (count8),
    .rate_scale (rate_scale),
    .free_rate  (free_rate),
    .fb         (fb),
    .ref_g      (ref_g),
    .fb_g       (fb_g),
    .inj        (inj),
    .own        (own),
    .early      (early),
    .late_first (late_first),
    .samp       ()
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

  pfd_model detector (
    .ref_g (ref_g),
    .fb_g  (fb_g),
    .en    (pump_on),
    .up    (up),
    .dn    (dn)
  );

  pump_model pump (
    .up       (up),
    .dn       (dn),
    .pump_on  (pump_on),
    .bias_ok  (bias_ok),
    .band     (band),
    .trim     (trim),
    .clamp    (clamp),
    .preset   (preset),
    .preset_v (preset_v),
    .vctrl    (vctrl)
  );

  bbpd_model sampler (
    .inj (inj),
    .own (own),
    .bb  (bb)
  );

  assign clk_out = fb;

endmodule
