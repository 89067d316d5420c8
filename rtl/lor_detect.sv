// Loss-of-reference detector

module lor_detect #(
  parameter int unsigned MISSED_LIMIT = 2,
  parameter int unsigned CLEAR_EDGES  = 16,
  parameter int unsigned LATE_FRAMES  = 4
) (
  input  logic rst_n,
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic div8,
  input  logic arm,
  input  logic late_first,
  output logic flag,
  output logic flag_ref,
  output logic late_hold
);

  localparam int unsigned MISSED_BITS = $clog2(MISSED_LIMIT + 1);
  localparam int unsigned CLEAN_BITS  = $clog2(CLEAR_EDGES + 1);
  localparam int unsigned LATE_BITS   = $clog2(LATE_FRAMES + 2);

  logic                   ref_toggle;
  logic                   div8_rst_meta;
  logic                   div8_rst_n;
  logic                   arm_meta;
  logic                   armed;
  logic                   sampled;
  logic                   sampled_last;
  logic                   seen;
  logic [MISSED_BITS-1:0] missed;
  logic [CLEAN_BITS-1:0]  clean;
  logic                   lost;
  logic                   flag_capture;
  logic [LATE_BITS-1:0]   late_run;

  // Toggle on every reference edge
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      ref_toggle <= 1'b0;
    else
      ref_toggle <= ~ref_toggle;
  end

  // Run on the falling edge of div8
  // Once locked, div8 falls about 2.7 ring cycles after the injected edge and
  // rises about 1.2 before the next one (dividers bench at typical). The
  // falling edge sits nearer the middle of the frame, so the flag comes 3.4
  // frames after the last reference edge instead of 3.9.
  always_ff @(negedge div8 or negedge rst_n) begin
    if (!rst_n) begin
      div8_rst_meta <= 1'b0;
      div8_rst_n    <= 1'b0;
    end else begin
      div8_rst_meta <= 1'b1;
      div8_rst_n    <= div8_rst_meta;
    end
  end

  // Carry the arm across
  always_ff @(negedge div8 or negedge div8_rst_n) begin
    if (!div8_rst_n) begin
      arm_meta <= 1'b0;
      armed    <= 1'b0;
    end else begin
      arm_meta <= arm;
      armed    <= arm_meta;
    end
  end

  // Sample the toggle once a frame
  // The sampling edge is far from any move of the toggle once locked, so the
  // first flop is read without a second stage, which the flag latency needs.
  always_ff @(negedge div8 or negedge div8_rst_n) begin
    if (!div8_rst_n) begin
      sampled      <= 1'b0;
      sampled_last <= 1'b0;
    end else begin
      sampled      <= ref_toggle;
      sampled_last <= sampled;
    end
  end

  assign seen = sampled != sampled_last;
  assign lost = !seen && missed == MISSED_BITS'(MISSED_LIMIT - 1);

  // Flag two frames without an edge, clear after 16 edges
  // Single misses do not restart the clear count, because a reference that
  // returns slower than the ring skips a div8 cycle now and then.
  always_ff @(negedge div8 or negedge div8_rst_n) begin
    if (!div8_rst_n) begin
      missed <= '0;
      clean  <= '0;
      flag   <= 1'b0;
    end else if (!armed) begin
      missed <= '0;
      clean  <= '0;
      flag   <= 1'b0;
    end else begin
      if (seen)
        missed <= '0;
      else if (missed != MISSED_BITS'(MISSED_LIMIT))
        missed <= missed + 1'b1;

      if (lost) begin
        flag  <= 1'b1;
        clean <= '0;
      end else if (flag && seen) begin
        clean <= clean + 1'b1;
        if (clean == CLEAN_BITS'(CLEAR_EDGES - 1))
          flag <= 1'b0;
      end
    end
  end

  // Hold the pump on the first late frames in a row while armed
  // Every frame between a lost reference and the flag passes late and would
  // pump the held rate down by the timeout, so the rate that the returning
  // reference meets would be slower than the window lead can pull in. The
  // first late frame has pumped before its flag is read here. A run longer
  // than LATE_FRAMES with the reference present pumps again.
  always_ff @(negedge div8 or negedge div8_rst_n) begin
    if (!div8_rst_n)
      late_run <= '0;
    else if (!armed || !late_first)
      late_run <= '0;
    else if (late_run != LATE_BITS'(LATE_FRAMES + 1))
      late_run <= late_run + 1'b1;
  end

  assign late_hold = late_run != '0 && late_run != LATE_BITS'(LATE_FRAMES + 1);

  // Carry the flag into the ref domain
  // The first stage takes the falling edge, as the frame flags do, so the
  // flag arrives together with the first frame flags taken after the loss.
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      flag_capture <= 1'b0;
    else
      flag_capture <= flag;
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      flag_ref <= 1'b0;
    else
      flag_ref <= flag_capture;
  end

endmodule
