// Start-up sequencer

module sequencer #(
  parameter int unsigned BIAS_FRAMES       = 16,
  parameter int unsigned HOLD_FRAMES       = 96,
  parameter int unsigned HOLD_FRAMES_SHORT = 40,
  parameter int unsigned CLEAN_FRAMES      = 16,
  parameter int unsigned ACQUIRE_LIMIT     = 400
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       control_trim_manual,
  input  logic       control_trim_step,
  input  logic [2:0] control_band,
  input  logic [4:0] control_trim,
  input  logic       search_done,
  input  logic       early,
  input  logic       late_first,
  output logic [2:0] step,
  output logic       cal_fail,
  output logic       bias_en,
  output logic       clamp,
  output logic       inj_en,
  output logic       pump_on,
  output logic       trim_run,
  output logic       trim_manual,
  output logic       short_mode,
  output logic [2:0] band,
  output logic [4:0] manual_trim
);

  // Step codes, as read in STATUS
  localparam logic [2:0] OFF     = 3'd0;
  localparam logic [2:0] BIAS    = 3'd1;
  localparam logic [2:0] ACQUIRE = 3'd3;
  localparam logic [2:0] TRIM    = 3'd4;
  localparam logic [2:0] TRACK   = 3'd5;
  localparam logic [2:0] FAILED  = 3'd7;

  localparam int unsigned FRAME_BITS = $clog2(ACQUIRE_LIMIT + 1);
  localparam int unsigned CLEAN_BITS = $clog2(CLEAN_FRAMES + 1);

  logic [FRAME_BITS-1:0] frames;
  logic [FRAME_BITS-1:0] hold_last;
  logic [CLEAN_BITS-1:0] clean;
  logic                  frame_clean;
  logic                  settled;

  assign frame_clean = !early && !late_first;
  assign settled     = frames >= hold_last && clean == CLEAN_BITS'(CLEAN_FRAMES);

  assign hold_last = short_mode ? FRAME_BITS'(HOLD_FRAMES_SHORT - 1)
                                : FRAME_BITS'(HOLD_FRAMES - 1);

  // Nothing clamps vctrl in this sequence, because every run starts from a
  // preset control voltage and the band is set by hand.
  assign clamp = 1'b0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step        <= OFF;
      frames      <= '0;
      clean       <= '0;
      cal_fail    <= 1'b0;
      bias_en     <= 1'b0;
      inj_en      <= 1'b0;
      pump_on     <= 1'b0;
      trim_run    <= 1'b0;
      trim_manual <= 1'b0;
      short_mode  <= 1'b0;
      band        <= 3'd4;
      manual_trim <= 5'd16;
    end else if (!enable) begin
      step     <= OFF;
      frames   <= '0;
      bias_en  <= 1'b0;
      inj_en   <= 1'b0;
      pump_on  <= 1'b0;
      trim_run <= 1'b0;
    end else if (step == OFF || restart) begin
      // Start with the control values of this moment
      // bias_en stays high through a restart.
      step        <= BIAS;
      frames      <= '0;
      clean       <= '0;
      cal_fail    <= 1'b0;
      bias_en     <= 1'b1;
      inj_en      <= 1'b0;
      pump_on     <= 1'b0;
      trim_run    <= 1'b0;
      trim_manual <= control_trim_manual;
      short_mode  <= control_trim_step;
      band        <= control_band;
      manual_trim <= control_trim;
    end else begin
      case (step)
        // Close the loop
        BIAS: begin
          frames <= frames + 1'b1;
          if (frames == FRAME_BITS'(BIAS_FRAMES - 1)) begin
            step    <= ACQUIRE;
            frames  <= '0;
            inj_en  <= 1'b1;
            pump_on <= 1'b1;
          end
        end

        // Hold the trim at mid-scale while the loop pulls in
        // The step ends after a run of frames with neither flag, once the
        // hold is over, and gives up with the pump held at its limit.
        ACQUIRE: begin
          frames <= frames + 1'b1;
          if (!frame_clean)
            clean <= '0;
          else if (clean != CLEAN_BITS'(CLEAN_FRAMES))
            clean <= clean + 1'b1;

          if (settled) begin
            step     <= TRIM;
            frames   <= '0;
            trim_run <= 1'b1;
          end else if (frames == FRAME_BITS'(ACQUIRE_LIMIT - 1)) begin
            step     <= FAILED;
            cal_fail <= 1'b1;
            pump_on  <= 1'b0;
          end
        end

        TRIM: begin
          if (search_done)
            step <= TRACK;
        end

        TRACK: ;

        FAILED: ;

        // Leave an unused state through a fresh start
        default: step <= OFF;
      endcase
    end
  end

endmodule
