// Start-up sequencer

module sequencer #(
  parameter int unsigned RELEASE_FRAMES    = 16,
  parameter int unsigned SETTLE_START      = 96,
  parameter int unsigned SETTLE_START_FAST = 24
) (
  input  logic clk,
  input  logic rst_n,
  input  logic trim_fast,
  output logic bias_en,
  output logic clamp,
  output logic inj_en,
  output logic pump_on,
  output logic trim_start
);

  localparam int unsigned LAST_FRAME = RELEASE_FRAMES + SETTLE_START;
  localparam int unsigned FRAME_BITS = $clog2(LAST_FRAME + 1);

  logic [FRAME_BITS-1:0] frames;
  logic [FRAME_BITS-1:0] start_frame;

  assign start_frame = trim_fast ? FRAME_BITS'(RELEASE_FRAMES + SETTLE_START_FAST)
                                 : FRAME_BITS'(LAST_FRAME);

  // The loop starts from a preset control voltage, so nothing clamps it yet
  assign clamp = 1'b0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      frames     <= '0;
      bias_en    <= 1'b0;
      inj_en     <= 1'b0;
      pump_on    <= 1'b0;
      trim_start <= 1'b0;
    end else begin
      bias_en <= 1'b1;

      if (frames != FRAME_BITS'(LAST_FRAME))
        frames <= frames + 1'b1;

      // Close the loop
      if (frames == FRAME_BITS'(RELEASE_FRAMES)) begin
        inj_en  <= 1'b1;
        pump_on <= 1'b1;
      end

      // Start the trim search
      if (frames >= start_frame)
        trim_start <= 1'b1;
    end
  end

endmodule
