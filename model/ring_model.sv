// Ring with injection multiplexer

module ring_model
  import model_params::*;
(
  input  logic       bias_ok,
  input  real        vctrl,
  input  logic [2:0] band,
  input  logic       ref_in,
  input  logic       count8,
  input  real        rate_scale,
  input  real        free_rate,
  output logic       fb,
  output logic       ref_g,
  output logic       fb_g,
  output logic       inj,
  output logic       own,
  output logic       early,
  output logic       late_first,
  output logic       samp
);

  // edge records, in ns
  real  last_rise;
  real  period;
  real  stage;
  real  lead;
  real  timeout;
  real  opening;
  real  own_time;
  real  rise_time;
  real  detect;
  real  charge_at;
  logic armed;
  logic in_window;
  int   windows;
  int   injections;

  // Period of the cycle that starts now, in ns
  function automatic real cycle_period();
    if (free_rate > 0.0)
      return 1e9 / free_rate;
    return 1e9 / (rate_scale * ring_frequency(int'(band), vctrl));
  endfunction

  // Arm latch: a reference seen low after a window closes
  always @(negedge ref_in)
    if (!in_window) armed = 1'b1;

  // Pulse a window output for a quarter period
  task automatic mark(ref logic line, input real width);
    line = 1'b1;
    #(width) line = 1'b0;
  endtask

  // Pulse a line between two absolute times, in ns, placed output_lead_s ahead
  task automatic pulse_between(ref logic line, input real rise, input real fall);
    assert (rise - output_lead_s * 1e9 > $realtime - 1e-6)
      else $error("ring: an edge falls %0.3f ns before its decision at %0.3f ns", $realtime - rise + output_lead_s * 1e9, $realtime);
    #(later(rise - output_lead_s * 1e9)) line = 1'b1;
    #(later(fall - output_lead_s * 1e9)) line = 1'b0;
  endtask

  function automatic real later(real moment);
    return moment > $realtime ? moment - $realtime : 0.0;
  endfunction

  // Second half of a cycle from the injection rows
  // The reference is taken at ref_in, some 300 ps before the multiplexer, and every edge of
  // the window is placed from the row of its reference time. A reference may arrive after the
  // ring's own edge in the rows (the fbd branch has passed by then), so the model's fb runs
  // table_lag_s behind the ring's own (own_rise). count8 follows the fb fall, so the half
  // waits for it first.
  task automatic table_half();
    real at[COLUMNS];
    real own_rise;
    real reference;
    real close;
    bit  came;
    own_rise = own_time - table_lag_s * 1e9;
    #(0.1);
    if (!count8) begin
      #(later(own_time));
    end else begin
      windows++;

      // samp rises at the opening, or as soon as the half allows when output_lead_s reaches
      // further back; the sampler only needs it well before its edges. own and fb_g follow
      // the replica, whatever the reference does.
      fork
        begin
          #(later(own_rise + window_open_s * 1e9 - output_lead_s * 1e9));
          samp = 1'b1;
          #(later(own_rise + window_open_s * 1e9));
          in_window = 1'b1;
        end
        pulse_between(own, own_rise + window_own_s * 1e9, own_rise + window_own_s * 1e9 + period / 2.0);
        begin
          #(later(own_rise + window_fb_g_s * 1e9 - output_lead_s * 1e9));
          fb_g = 1'b1;
        end
      join_none

      // first armed reference edge up to the late bound
      // An armed reference that is already high rose before the window could open, so the
      // frame is early whatever the time of this check.
      came = armed && ref_in;
      if (came) begin
        reference = early_row[0] - 1e-9;
      end else begin
        fork : decide
          begin
            @(posedge ref_in iff armed);
            came = 1'b1;
          end
          #(later(own_rise + late_row[0] * 1e9));
        join_any
        disable decide;
        reference = ($realtime - own_rise) * 1e-9;
      end
      injection_row(reference, !came, at);
      early      = came && reference < early_row[0];
      late_first = !came || reference > late_row[0];
      if (!late_first) injections++;
      armed = 1'b0;
      assert (injections <= windows)
        else $error("ring: more injected edges than windows at %0.3f ns", $realtime);

      // window edges from the row
      close = own_rise + at[4] * 1e9;
      fork
        pulse_between(ref_g, own_rise + at[2] * 1e9, close + fall_ref_g_s * 1e9);
        pulse_between(inj, own_rise + at[3] * 1e9, own_rise + at[3] * 1e9 + period / 2.0);
        begin
          #(later(close + fall_fb_g_s * 1e9 - output_lead_s * 1e9));
          fb_g = 1'b0;
        end
        begin
          #(later(close - output_lead_s * 1e9));
          samp = 1'b0;
          #(later(close));
          in_window = 1'b0;
          if (!ref_in) armed = 1'b1;
        end
      join_none
      assert (own_time + at[1] * 1e9 >= $realtime)
        else $error("ring: the row puts the ring's edge %0.3f ns before its decision at %0.3f ns",
                    $realtime - own_time - at[1] * 1e9, $realtime);
      #(later(own_time + at[1] * 1e9));
    end

    // Rising edge, period checked against the table's reach
    rise_time = $realtime;
    if (last_rise >= 0.0) begin
      assert (rise_time - last_rise > 0.5 * period && rise_time - last_rise < 1.5 * period)
        else $error("ring: period %0.4f ns against %0.4f ns at %0.3f ns", rise_time - last_rise, period, rise_time);
    end
    last_rise = rise_time;
    fb = 1'b1;
  endtask

  initial begin
    {fb, ref_g, fb_g, inj, own, early, late_first, samp} = '0;
    armed      = 1'b0;
    in_window     = 1'b0;
    windows    = 0;
    injections = 0;
    last_rise  = -1.0;

    forever begin
      // Stop while the bias is off or the band has no ring table
      // A file of one band leaves the others without a table, and the logic passes through its
      // reset band before a preset band is written.
      if (!bias_ok || !ring_band[band]) begin
        fb = 1'b0;
        last_rise = -1.0;
        wait (bias_ok && ring_band[band]);
      end

      // First half
      period = cycle_period();
      #(period / 2.0) fb = 1'b0;

      // Second half, with the window when the select counter is on state 7
      // The window opens lead before the own edge and the decision waits for an
      // armed reference edge or for late, the own edge delayed by the timeout.
      period   = cycle_period();
      stage    = period / 10.0;
      lead     = by_band(lead_stages[0], lead_stages[1], int'(band)) * stage;
      timeout  = by_band(timeout_stages[0], timeout_stages[1], int'(band)) * stage;
      own_time = $realtime + period / 2.0;

      // Take the window from the injection rows when the parameters carry them
      if (rows > 0 && !(free_rate > 0.0)) begin
        table_half();
        continue;
      end
      #(period / 2.0 - lead);
      opening = $realtime;

      if (count8 && !(free_rate > 0.0)) begin
        in_window = 1'b1;
        windows++;

        // The detector's inputs follow the edges through a fixed delay, long
        // enough that a late frame's ref_g, set by late_pump, is never in the past.
        detect = timeout + lead + stage;
        fork
          begin
            #(lead);
            own = 1'b1;
            #(detect);
            fb_g = 1'b1;
            #(period / 4.0);
            {own, fb_g} = '0;
          end
        join_none

        if (armed && ref_in) begin
          early      = 1'b1;
          late_first = 1'b0;
          charge_at  = own_time - by_band(early_pump_stages[0], early_pump_stages[1], int'(band)) * stage;
          injections++;
        end else begin
          fork : decide
            @(posedge ref_in iff armed);
            #(lead + timeout);
          join_any
          disable decide;
          if (ref_in && armed && $realtime < own_time + timeout) begin
            early      = 1'b0;
            late_first = 1'b0;
            charge_at  = $realtime;
            injections++;
          end else begin
            early      = 1'b0;
            late_first = 1'b1;
            charge_at  = own_time + by_band(late_pump_stages[0], late_pump_stages[1], int'(band)) * stage;
          end
        end
        armed = 1'b0;

        // Pass the first edge, then close three stage delays later
        fork
          mark(inj, period / 4.0);
          begin
            #(charge_at + detect - $realtime);
            mark(ref_g, period / 4.0);
          end
          begin
            #(3.0 * stage);
            in_window = 1'b0;
            if (!ref_in) armed = 1'b1;
          end
        join_none
        assert (injections <= windows)
          else $error("ring: more injected edges than windows at %0.3f ns", $realtime);
      end else begin
        #(lead);
      end

      // Rising edge, period checked against the table's reach
      rise_time = $realtime;
      if (last_rise >= 0.0 && !(free_rate > 0.0)) begin
        assert (rise_time - last_rise > 0.5 * period && rise_time - last_rise < 1.5 * period)
          else $error("ring: period %0.4f ns against %0.4f ns at %0.3f ns", rise_time - last_rise, period, rise_time);
      end
      last_rise = rise_time;
      fb = 1'b1;
    end
  end

endmodule
