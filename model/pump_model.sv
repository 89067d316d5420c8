// Charge pump with trim, hold, clamp and C_int

module pump_model
  import model_params::*;
(
  input  logic       up,
  input  logic       dn,
  input  logic       pump_on,
  input  logic       bias_ok,
  input  logic [2:0] band,
  input  logic [4:0] trim,
  input  logic       clamp,
  input  logic       preset,
  input  real        preset_v,
  output real        vctrl
);

  // Sources fade over the last 0.2 V before either rail, as the real ones lose headroom.
  localparam real HEADROOM = 0.2;
  localparam real TICK = 0.5;
  localparam real RAIL_SLACK = 0.01;

  real  last_time;
  logic up_was;
  logic dn_was;
  logic on_was;

  function automatic real fade(real room);
    return room <= 0.0 ? 0.0 : (room >= HEADROOM ? 1.0 : room / HEADROOM);
  endfunction

  // Integrate over the interval since the last event with the levels it had
  task automatic advance();
    real span;
    real icp;
    real current;
    real next;
    span = ($realtime - last_time) * 1e-9;
    if (span > 0.0 && loaded) begin
      icp     = by_band(icp_a[0], icp_a[1], int'(band));
      current = -leak_a * fade(vctrl);
      if (on_was && bias_ok) begin
        current += trim_current(int'(band), int'(trim));
        current += (up_was ? icp * fade(vdd - vctrl) : 0.0) - (dn_was ? icp * fade(vctrl) : 0.0);
      end
      next = vctrl + current * span / c_int_f;

      // The faded sources stop at the rails; a step past them by more than
      // the integration error means the model is broken.
      assert (next > -RAIL_SLACK && next < vdd + RAIL_SLACK)
        else $error("pump: vctrl %0.4f V outside the rails at %0.3f ns", next, $realtime);
      vctrl = next < 0.0 ? 0.0 : (next > vdd ? vdd : next);
    end
    if (clamp) vctrl = v_low;
    last_time = $realtime;
    up_was = up;
    dn_was = dn;
    on_was = pump_on;
  endtask

  initial begin
    vctrl     = 0.0;
    last_time = 0.0;
    up_was    = 1'b0;
    dn_was    = 1'b0;
    on_was    = 1'b0;
  end

  always @(up or dn or pump_on or clamp or band or trim) advance();
  always #(TICK) advance();

  // Bench preset of the control voltage
  always @(posedge preset) begin
    advance();
    vctrl = preset_v;
  end

endmodule
