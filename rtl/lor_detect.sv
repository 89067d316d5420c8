// Loss-of-reference detector

module lor_detect #(
  parameter int unsigned MISSED_LIMIT = 2,
  parameter int unsigned CLEAR_EDGES  = 16
) (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic div8,
  input  logic div8_rst_n,
  input  logic arm,
  output logic flag,
  output logic flag_ref
);

  localparam int unsigned MISSED_BITS = $clog2(MISSED_LIMIT + 1);
  localparam int unsigned CLEAN_BITS  = $clog2(CLEAR_EDGES + 1);

  logic                   ref_toggle;
  logic                   armed;
  logic                   sampled;
  logic                   sampled_last;
  logic                   seen;
  logic [MISSED_BITS-1:0] missed;
  logic [CLEAN_BITS-1:0]  clean;
  logic                   lost;
  logic                   flag_capture;

  // Toggle on every reference edge
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      ref_toggle <= 1'b0;
    else
      ref_toggle <= ~ref_toggle;
  end

  // Carry the arm across
  sync_bit arm_synchroniser (
    .clk   (div8),
    .rst_n (div8_rst_n),
    .d     (arm),
    .q     (armed)
  );

  // Sample the toggle once a frame
  // Once locked, div8 rises four ring cycles after the injected edge, half a
  // frame away from any move of the toggle, so the first flop is read without
  // a second stage. A flag 3.5 frames after the last edge needs that.
  always_ff @(posedge div8 or negedge div8_rst_n) begin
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
  always_ff @(posedge div8 or negedge div8_rst_n) begin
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
