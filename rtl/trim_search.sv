// Offset trim search and tracker

module trim_search #(
  parameter int unsigned SETTLE       = 35,
  parameter int unsigned DECIDE       = 32,
  parameter int unsigned TRACK        = 64,
  parameter int unsigned SETTLE_SHORT = 12,
  parameter int unsigned DECIDE_SHORT = 16,
  parameter int unsigned TRACK_SHORT  = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       hold,
  input  logic       short_mode,
  input  logic       manual,
  input  logic [4:0] manual_code,
  input  logic [4:0] idle_code,
  input  logic       bb,
  input  logic       early,
  input  logic       late_first,
  output logic [4:0] trim,
  output logic       search_done,
  output logic [1:0] reversals,
  output logic       end_code,
  output logic       drift
);

  localparam logic [4:0] MID_CODE = 5'd16;

  typedef enum logic [1:0] {
    IDLE,
    SETTLING,
    VOTING
  } state_t;

  state_t     state;
  logic       searching;
  logic [4:0] result;
  logic [2:0] bit_index;
  logic [4:0] decided;
  logic [6:0] frames;
  logic [6:0] lower_votes;
  logic [6:0] higher_votes;
  logic       stepped;
  logic       last_up;

  logic [6:0] settle_last;
  logic [6:0] vote_last;
  logic       votes;
  logic       lower;
  logic [6:0] lower_total;
  logic [6:0] higher_total;
  logic       lower_wins;
  logic       higher_wins;
  logic [4:0] bit_mask;
  logic [4:0] next_decided;
  logic [5:0] distance;

  // Frame budget
  always_comb begin
    settle_last = short_mode ? 7'(SETTLE_SHORT - 1) : 7'(SETTLE - 1);
    if (searching)
      vote_last = short_mode ? 7'(DECIDE_SHORT - 1) : 7'(DECIDE - 1);
    else
      vote_last = short_mode ? 7'(TRACK_SHORT - 1) : 7'(TRACK - 1);
  end

  // Vote of this frame
  // A frame with early set injected at the window opening, so its sampler
  // reading says nothing about the trim and it casts no vote.
  // A late_first frame passed the ring's own edge after the timeout, so the
  // reference lagged and the frame votes for a higher code whatever bb says.
  assign votes        = !early;
  assign lower        = bb && !late_first;
  assign lower_total  = lower_votes + 7'(votes && lower);
  assign higher_total = higher_votes + 7'(votes && !lower);
  assign lower_wins   = lower_total > higher_total;
  assign higher_wins  = higher_total > lower_total;

  // Next search code
  // A tie or a block with no votes keeps the trial bit.
  assign bit_mask     = 5'd1 << bit_index;
  assign next_decided = lower_wins ? decided : decided | bit_mask;

  // Flags
  assign distance = (trim > result) ? {1'b0, trim - result} : {1'b0, result - trim};
  assign end_code = search_done && (trim == 5'd0 || trim == 5'd31);
  assign drift    = search_done && distance > 6'd4;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      searching    <= 1'b0;
      trim         <= MID_CODE;
      result       <= MID_CODE;
      search_done  <= 1'b0;
      reversals    <= '0;
      bit_index    <= 3'd4;
      decided      <= '0;
      frames       <= '0;
      lower_votes  <= '0;
      higher_votes <= '0;
      stepped      <= 1'b0;
      last_up      <= 1'b0;
    end else if (!start) begin
      state       <= IDLE;
      searching   <= 1'b0;
      trim        <= idle_code;
      result      <= idle_code;
      search_done <= 1'b0;
      reversals   <= '0;
      stepped     <= 1'b0;
    end else if (!hold) begin
      case (state)
        // Load the preset, or try the MSB first
        IDLE: begin
          state  <= SETTLING;
          frames <= '0;
          if (manual) begin
            searching <= 1'b0;
            trim      <= manual_code;
            result    <= manual_code;
          end else begin
            searching <= 1'b1;
            bit_index <= 3'd4;
            decided   <= '0;
            trim      <= MID_CODE;
          end
        end

        // Let the loop settle after a preset or a trial code
        SETTLING: begin
          frames <= frames + 7'd1;
          if (frames == settle_last) begin
            state        <= VOTING;
            frames       <= '0;
            lower_votes  <= '0;
            higher_votes <= '0;
            if (!searching)
              search_done <= 1'b1;
          end
        end

        VOTING: begin
          frames       <= frames + 7'd1;
          lower_votes  <= lower_total;
          higher_votes <= higher_total;
          if (frames == vote_last) begin
            frames       <= '0;
            lower_votes  <= '0;
            higher_votes <= '0;

            if (searching) begin
              // Clear the trial bit on a lower majority
              decided <= next_decided;
              if (bit_index == 3'd0) begin
                searching   <= 1'b0;
                search_done <= 1'b1;
                trim        <= next_decided;
                result      <= next_decided;
              end else begin
                state     <= SETTLING;
                bit_index <= bit_index - 3'd1;
                trim      <= next_decided | (bit_mask >> 1);
              end
            end else if (lower_wins || higher_wins) begin
              // Step one code and count reversals
              stepped <= 1'b1;
              last_up <= higher_wins;
              if (higher_wins && trim != 5'd31)
                trim <= trim + 5'd1;
              else if (lower_wins && trim != 5'd0)
                trim <= trim - 5'd1;
              if (stepped && higher_wins != last_up && reversals != 2'd3)
                reversals <= reversals + 2'd1;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
