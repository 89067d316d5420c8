// Start-up sequencer

module sequencer #(
  parameter int unsigned BIAS_FRAMES       = 16,
  parameter int unsigned HOLD_FRAMES       = 96,
  parameter int unsigned HOLD_FRAMES_SHORT = 40,
  parameter int unsigned CLEAN_FRAMES      = 16,
  parameter int unsigned ACQUIRE_LIMIT     = 400,
  parameter int unsigned SEARCH_LIMIT      = 1024,
  parameter int unsigned TRIM_LIMIT        = 400,
  parameter int unsigned LOCK_LIMIT        = 1024,
  parameter int unsigned HOLDOVER_LIMIT    = 512,
  parameter int unsigned CAPTURE_LIMIT     = 512,
  parameter int unsigned CAPTURE_START     = 4,
  parameter int unsigned SEARCH_KEEP       = 30,
  parameter int unsigned EXPECTED          = 32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        restart,
  input  logic        control_band_manual,
  input  logic        control_trim_manual,
  input  logic        control_trim_step,
  input  logic        control_lor_on,
  input  logic [2:0]  control_band,
  input  logic [4:0]  control_trim,
  input  logic        search_done,
  input  logic        early,
  input  logic        late_first,
  input  logic [4:0]  trim,
  input  logic        lock,
  input  logic        lor,
  input  logic [12:0] count,
  input  logic        count_valid,
  input  logic        count_monitor,
  input  logic        count_opened,
  output logic [2:0]  step,
  output logic        cal_fail,
  output logic        bias_en,
  output logic        clamp,
  output logic        inj_en,
  output logic        pump_on,
  output logic        trim_run,
  output logic        trim_hold,
  output logic        trim_manual,
  output logic        short_mode,
  output logic [2:0]  band,
  output logic [4:0]  manual_trim,
  output logic [4:0]  idle_trim,
  output logic        tracking,
  output logic        load,
  output logic        counter_restart,
  output logic        lor_arm
);

  // Step codes, as read in STATUS
  localparam logic [2:0] OFF      = 3'd0;
  localparam logic [2:0] BIAS     = 3'd1;
  localparam logic [2:0] SEARCH   = 3'd2;
  localparam logic [2:0] ACQUIRE  = 3'd3;
  localparam logic [2:0] TRIM     = 3'd4;
  localparam logic [2:0] TRACK    = 3'd5;
  localparam logic [2:0] HOLDOVER = 3'd6;
  localparam logic [2:0] FAILED   = 3'd7;

  localparam logic [4:0] MID_CODE = 5'd16;

  localparam int unsigned FRAME_BITS = 11;
  localparam int unsigned CLEAN_BITS = $clog2(CLEAN_FRAMES + 1);

  logic [FRAME_BITS-1:0] frames;
  logic [FRAME_BITS-1:0] hold_last;
  logic [CLEAN_BITS-1:0] clean;
  logic                  frame_clean;
  logic                  settled;

  logic       band_manual;
  logic       lor_on;
  logic       start_trim_manual;
  logic [4:0] start_trim;
  logic [1:0] trial_bit;
  logic       confirming;
  logic       fresh;
  logic       waiting;
  logic       locked_once;
  logic       capture;
  logic       was_early;
  logic       was_late;
  logic       crossed;

  logic       short_count;
  logic       keep;
  logic [2:0] trial_mask;
  logic [2:0] kept_band;
  logic       count_near;

  assign frame_clean = !early && !late_first;
  assign crossed     = (early && was_late) || (late_first && was_early);
  assign settled     = frames >= hold_last && clean == CLEAN_BITS'(CLEAN_FRAMES);

  assign hold_last = short_mode ? FRAME_BITS'(HOLD_FRAMES_SHORT - 1)
                                : FRAME_BITS'(HOLD_FRAMES - 1);

  // Judge a count from a window that opened after the last change
  assign short_count = fresh && count_valid && !count_monitor;
  assign keep        = count <= 13'(SEARCH_KEEP);
  assign trial_mask  = 3'd1 << trial_bit;
  assign kept_band   = keep ? band : band & ~trial_mask;
  assign count_near  = count + 13'd1 >= 13'(EXPECTED) && count <= 13'(EXPECTED + 1);

  // The trim stands still while the reference is away and after a failure,
  // so that the codes are kept. The lor input arrives in the same cycle as the
  // first frame flags taken after the loss.
  assign trim_hold = lor || step == HOLDOVER || step == FAILED;
  assign tracking  = step == TRACK && !lor;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step              <= OFF;
      frames            <= '0;
      clean             <= '0;
      cal_fail          <= 1'b0;
      bias_en           <= 1'b0;
      clamp             <= 1'b0;
      inj_en            <= 1'b0;
      pump_on           <= 1'b0;
      trim_run          <= 1'b0;
      trim_manual       <= 1'b0;
      short_mode        <= 1'b0;
      band              <= 3'd4;
      manual_trim       <= MID_CODE;
      idle_trim         <= MID_CODE;
      load              <= 1'b0;
      counter_restart   <= 1'b0;
      lor_arm           <= 1'b0;
      band_manual       <= 1'b0;
      lor_on            <= 1'b0;
      start_trim_manual <= 1'b0;
      start_trim        <= MID_CODE;
      trial_bit         <= 2'd2;
      confirming        <= 1'b0;
      fresh             <= 1'b0;
      waiting           <= 1'b0;
      locked_once       <= 1'b0;
      capture           <= 1'b0;
      was_early         <= 1'b0;
      was_late          <= 1'b0;
    end else begin
      load            <= 1'b0;
      counter_restart <= 1'b0;

      if (!enable) begin
        step     <= OFF;
        frames   <= '0;
        bias_en  <= 1'b0;
        clamp    <= 1'b0;
        inj_en   <= 1'b0;
        pump_on  <= 1'b0;
        trim_run <= 1'b0;
        lor_arm  <= 1'b0;
        capture  <= 1'b0;
      end else if (step == OFF || restart) begin
        // Start with the control values of this moment
        // bias_en stays high through a restart.
        step              <= BIAS;
        frames            <= '0;
        clean             <= '0;
        cal_fail          <= 1'b0;
        bias_en           <= 1'b1;
        clamp             <= 1'b0;
        inj_en            <= 1'b0;
        pump_on           <= 1'b0;
        trim_run          <= 1'b0;
        trim_manual       <= control_trim_manual;
        short_mode        <= control_trim_step;
        band              <= control_band;
        manual_trim       <= control_trim;
        idle_trim         <= MID_CODE;
        load              <= 1'b1;
        lor_arm           <= 1'b0;
        capture           <= 1'b0;
        band_manual       <= control_band_manual;
        lor_on            <= control_lor_on;
        start_trim_manual <= control_trim_manual;
        start_trim        <= control_trim;
      end else begin
        case (step)
          // Settle the bias, then search or take MANUAL.band
          BIAS: begin
            frames <= frames + 1'b1;
            if (frames == FRAME_BITS'(BIAS_FRAMES - 1)) begin
              frames <= '0;
              if (band_manual) begin
                step    <= ACQUIRE;
                inj_en  <= 1'b1;
                pump_on <= 1'b1;
              end else begin
                step            <= SEARCH;
                clamp           <= 1'b1;
                band            <= 3'd4;
                trial_bit       <= 2'd2;
                confirming      <= 1'b0;
                fresh           <= 1'b0;
                counter_restart <= 1'b1;
              end
            end
          end

          // Search the bands with vctrl clamped low
          // Each trial keeps its bit while the count is at most SEARCH_KEEP.
          // A search that keeps no bit ends on band 0, which no trial has
          // measured, so a fourth window confirms it. Band 0 passes there on any
          // count up to EXPECTED, because the slowest band may sit closer to the
          // target than SEARCH_KEEP allows and still lie under it at v_low, and
          // a ring a fraction of a count under the target reads EXPECTED at some
          // phases of div32 against the window. The windows' grid repeats that
          // phase, so a second window would read the same.
          SEARCH: begin
            frames <= frames + 1'b1;
            if (short_count) begin
              fresh <= 1'b0;
              if (confirming) begin
                if (count <= 13'(EXPECTED)) begin
                  step    <= ACQUIRE;
                  frames  <= '0;
                  clean   <= '0;
                  clamp   <= 1'b0;
                  inj_en  <= 1'b1;
                  pump_on <= 1'b1;
                end else begin
                  step     <= FAILED;
                  cal_fail <= 1'b1;
                end
              end else if (trial_bit != 2'd0) begin
                band      <= kept_band | (trial_mask >> 1);
                trial_bit <= trial_bit - 2'd1;
              end else if (kept_band == 3'd0) begin
                band       <= 3'd0;
                confirming <= 1'b1;
              end else begin
                step    <= ACQUIRE;
                frames  <= '0;
                clean   <= '0;
                band    <= kept_band;
                clamp   <= 1'b0;
                inj_en  <= 1'b1;
                pump_on <= 1'b1;
              end
            end else if (count_opened) begin
              fresh <= 1'b1;
            end

            if (frames == FRAME_BITS'(SEARCH_LIMIT - 1)) begin
              step     <= FAILED;
              cal_fail <= 1'b1;
            end
          end

          // Hold the trim at its idle code while the loop pulls in
          // The step ends after a run of frames with neither flag, once the
          // hold is over, and gives up with the pump held at its limit. After
          // a holdover the pump waits until injection alone has caught the
          // reference (a frame with neither flag), because early frames at an
          // arbitrary phase would pump the held rate far past its value. On
          // the held rate the reference cannot step over the window, so a
          // switch between early and late with no clean frame between shows a
          // rate error, and the pump starts at once.
          ACQUIRE: begin
            frames      <= frames + 1'b1;
            locked_once <= 1'b0;
            if (capture) begin
              was_early <= early;
              was_late  <= late_first;
              if ((frame_clean && frames >= FRAME_BITS'(CAPTURE_START))
                  || (crossed && frames > FRAME_BITS'(CAPTURE_START))
                  || frames == FRAME_BITS'(CAPTURE_LIMIT - 1)) begin
                capture <= 1'b0;
                frames  <= '0;
                clean   <= '0;
                pump_on <= 1'b1;
              end
            end else begin
              if (!frame_clean)
                clean <= '0;
              else if (clean != CLEAN_BITS'(CLEAN_FRAMES))
                clean <= clean + 1'b1;

              // Arm the loss-of-reference detector with the trim
              // Only from here on does the reference edge sit at the injection
              // point, away from the detector's sampling edge.
              if (settled) begin
                step     <= TRIM;
                frames   <= '0;
                trim_run <= 1'b1;
                lor_arm  <= lor_on;
              end else if (frames == FRAME_BITS'(ACQUIRE_LIMIT - 1)) begin
                step     <= FAILED;
                cal_fail <= 1'b1;
                pump_on  <= 1'b0;
              end
            end
          end

          TRIM: begin
            frames <= frames + 1'b1;
            if (lor) begin
              step    <= HOLDOVER;
              frames  <= '0;
              inj_en  <= 1'b0;
              pump_on <= 1'b0;
              waiting <= 1'b1;
              fresh   <= 1'b0;
            end else if (search_done) begin
              step   <= TRACK;
              frames <= '0;
            end else if (frames == FRAME_BITS'(TRIM_LIMIT - 1)) begin
              step     <= FAILED;
              cal_fail <= 1'b1;
              pump_on  <= 1'b0;
            end
          end

          TRACK: begin
            if (lor) begin
              step    <= HOLDOVER;
              frames  <= '0;
              inj_en  <= 1'b0;
              pump_on <= 1'b0;
              waiting <= 1'b1;
              fresh   <= 1'b0;
            end else if (lock) begin
              locked_once <= 1'b1;
            end else if (!locked_once) begin
              frames <= frames + 1'b1;
              if (frames == FRAME_BITS'(LOCK_LIMIT - 1)) begin
                step     <= FAILED;
                cal_fail <= 1'b1;
                pump_on  <= 1'b0;
              end
            end
          end

          // Wait for the reference, then one count decides the way back
          // The codes stay as they were. A count of EXPECTED +/- 1 rejoins
          // acquisition on them, and any other count searches again. A trim
          // search cut short by the loss starts over once acquisition ends.
          HOLDOVER: begin
            frames <= frames + 1'b1;
            if (lor) begin
              waiting <= 1'b1;
              fresh   <= 1'b0;
            end else if (waiting) begin
              waiting         <= 1'b0;
              fresh           <= 1'b0;
              counter_restart <= 1'b1;
            end else if (short_count) begin
              fresh   <= 1'b0;
              frames  <= '0;
              lor_arm <= 1'b0;
              if (count_near) begin
                step        <= ACQUIRE;
                clean       <= '0;
                capture     <= 1'b1;
                inj_en      <= 1'b1;
                trim_run    <= 1'b0;
                trim_manual <= search_done || start_trim_manual;
                manual_trim <= search_done ? trim : start_trim;
                idle_trim   <= trim;
              end else begin
                step            <= SEARCH;
                clamp           <= 1'b1;
                band            <= 3'd4;
                trial_bit       <= 2'd2;
                confirming      <= 1'b0;
                counter_restart <= 1'b1;
                trim_run        <= 1'b0;
                trim_manual     <= start_trim_manual;
                manual_trim     <= start_trim;
                idle_trim       <= MID_CODE;
              end
            end else if (count_opened) begin
              fresh <= 1'b1;
            end

            if (frames == FRAME_BITS'(HOLDOVER_LIMIT - 1)) begin
              step     <= FAILED;
              cal_fail <= 1'b1;
            end
          end

          FAILED: ;

          // Leave an unused state through a fresh start
          default: step <= OFF;
        endcase
      end
    end
  end

endmodule
