// Offset trim search and tracker

module trim_search #(
  parameter int unsigned SETTLE      = 35,
  parameter int unsigned DECIDE      = 32,
  parameter int unsigned TRACK       = 64,
  parameter int unsigned SETTLE_FAST = 12,
  parameter int unsigned DECIDE_FAST = 16,
  parameter int unsigned TRACK_FAST  = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       trim_fast,
  input  logic       bb,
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
    DECIDING,
    TRACKING
  } state_t;

  state_t     state;
  logic [4:0] result;
  logic [2:0] bit_index;
  logic [4:0] decided;
  logic [6:0] frames;
  logic [6:0] early_count;
  logic       stepped;
  logic       last_up;

  logic       early;
  logic [6:0] early_total;
  logic [6:0] settle_last;
  logic [6:0] decide_last;
  logic [6:0] track_last;
  logic [6:0] decisions;
  logic       early_majority;
  logic [4:0] bit_mask;
  logic [4:0] next_decided;
  logic       up;
  logic [5:0] distance;

  // Frame budget
  assign settle_last = trim_fast ? 7'(SETTLE_FAST - 1) : 7'(SETTLE - 1);
  assign decide_last = trim_fast ? 7'(DECIDE_FAST - 1) : 7'(DECIDE - 1);
  assign track_last  = trim_fast ? 7'(TRACK_FAST - 1)  : 7'(TRACK - 1);
  assign decisions   = (state == TRACKING) ? track_last + 7'd1 : decide_last + 7'd1;

  // Vote of this frame
  assign early          = bb | late_first;
  assign early_total    = early_count + {6'd0, early};
  assign early_majority = {early_total, 1'b0} > {1'b0, decisions};

  // Next search code
  assign bit_mask     = 5'd1 << bit_index;
  assign next_decided = early_majority ? decided : decided | bit_mask;
  assign up           = !early_majority;

  // Flags
  assign distance = (trim > result) ? {1'b0, trim - result} : {1'b0, result - trim};
  assign end_code = search_done && (trim == 5'd0 || trim == 5'd31);
  assign drift    = search_done && distance > 6'd4;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      trim        <= MID_CODE;
      result      <= MID_CODE;
      search_done <= 1'b0;
      reversals   <= '0;
      bit_index   <= 3'd4;
      decided     <= '0;
      frames      <= '0;
      early_count <= '0;
      stepped     <= 1'b0;
      last_up     <= 1'b0;
    end else if (!start) begin
      state       <= IDLE;
      trim        <= MID_CODE;
      result      <= MID_CODE;
      search_done <= 1'b0;
      reversals   <= '0;
      stepped     <= 1'b0;
    end else begin
      frames <= frames + 7'd1;

      case (state)
        // Try the MSB first
        IDLE: begin
          state     <= SETTLING;
          bit_index <= 3'd4;
          decided   <= '0;
          trim      <= MID_CODE;
          frames    <= '0;
        end

        SETTLING: begin
          if (frames >= settle_last) begin
            state       <= DECIDING;
            frames      <= '0;
            early_count <= '0;
          end
        end

        // Clear the trial bit on an early majority
        DECIDING: begin
          early_count <= early_total;
          if (frames >= decide_last) begin
            decided     <= next_decided;
            frames      <= '0;
            early_count <= '0;
            if (bit_index == 3'd0) begin
              state       <= TRACKING;
              trim        <= next_decided;
              result      <= next_decided;
              search_done <= 1'b1;
            end else begin
              state     <= SETTLING;
              bit_index <= bit_index - 3'd1;
              trim      <= next_decided | (bit_mask >> 1);
            end
          end
        end

        // Step one code a block of decisions
        TRACKING: begin
          early_count <= early_total;
          if (frames >= track_last) begin
            frames      <= '0;
            early_count <= '0;
            stepped     <= 1'b1;
            last_up     <= up;
            if (up && trim != 5'd31)
              trim <= trim + 5'd1;
            else if (!up && trim != 5'd0)
              trim <= trim - 5'd1;
            if (stepped && up != last_up && reversals != 2'd3)
              reversals <= reversals + 2'd1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
