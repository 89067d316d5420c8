// Ring frequency counter

module freq_counter #(
  parameter int unsigned START_WAIT   = 16,
  parameter int unsigned CLOSE_CYCLES = 24,
  parameter int unsigned TIMEOUT      = 255,
  parameter logic [3:0]  SHORT_LOG2   = 4'd7
) (
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        div32,
  input  logic        div32_rst_n,
  input  logic [3:0]  log2_window,
  input  logic        monitor,
  input  logic        restart,
  output logic [12:0] count,
  output logic        count_valid,
  output logic        count_monitor,
  output logic        opened
);

  typedef enum logic [1:0] {
    IDLE,
    OPEN,
    CLOSED
  } state_t;

  state_t      state;
  logic        gate;
  logic [11:0] cycles;
  logic [11:0] last_cycle;
  logic [3:0]  monitor_log2;
  logic [3:0]  window_log2;
  logic        window_monitor;
  logic        toggle_sync;
  logic        toggle_seen;
  logic        toggle_edge;
  logic        captured;

  logic        gate_sync;
  logic        gate_last;
  logic        toggle;
  logic [12:0] edges;

  // Clamp the monitor window
  always_comb begin
    if (log2_window < 4'd7)
      monitor_log2 = 4'd7;
    else if (log2_window > 4'd12)
      monitor_log2 = 4'd12;
    else
      monitor_log2 = log2_window;
  end

  assign last_cycle  = 12'((13'd1 << window_log2) - 13'd1);
  assign toggle_edge = toggle_sync != toggle_seen;

  // Bring the result toggle home
  sync_bit toggle_synchroniser (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (toggle),
    .q     (toggle_sync)
  );

  // Gate and capture, ref domain
  // The first window waits START_WAIT cycles so that the div32 reset has been
  // released before the gate opens. That release takes two div32 edges, 8 ref
  // cycles at rate, and 16 still covers a ring at under half its rate, slower
  // than any band at v_low. Windows then start on a fixed grid of the window
  // plus CLOSE_CYCLES ref cycles, because reopening on the returned toggle
  // would tie the gate to the div32 phase and bias the rounding of the count.
  // A window never reopens in the cycle of its capture, so a user that acts on
  // count_valid at once still acts before the next window opens. A missing
  // div32 ends the wait after TIMEOUT cycles with a count of zero instead of
  // stalling the windows.
  // The length and kind of a window are taken when it opens. restart drops
  // the window in flight and its result, and opens a new one after the gap.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state          <= IDLE;
      gate           <= 1'b0;
      cycles         <= '0;
      toggle_seen    <= 1'b0;
      captured       <= 1'b0;
      count          <= '0;
      count_valid    <= 1'b0;
      count_monitor  <= 1'b0;
      opened         <= 1'b0;
      window_log2    <= SHORT_LOG2;
      window_monitor <= 1'b0;
    end else begin
      toggle_seen <= toggle_sync;
      count_valid <= 1'b0;
      opened      <= 1'b0;
      cycles      <= cycles + 12'd1;

      if (restart) begin
        state    <= CLOSED;
        gate     <= 1'b0;
        captured <= 1'b1;
        cycles   <= '0;
      end else begin
        case (state)
          IDLE: begin
            if (cycles == 12'(START_WAIT)) begin
              state          <= OPEN;
              gate           <= 1'b1;
              opened         <= 1'b1;
              cycles         <= '0;
              window_log2    <= monitor ? monitor_log2 : SHORT_LOG2;
              window_monitor <= monitor;
            end
          end

          OPEN: begin
            if (cycles == last_cycle) begin
              state    <= CLOSED;
              gate     <= 1'b0;
              captured <= 1'b0;
              cycles   <= '0;
            end
          end

          CLOSED: begin
            if (!captured && (toggle_edge || cycles >= 12'(TIMEOUT))) begin
              count         <= toggle_edge ? edges : '0;
              count_valid   <= 1'b1;
              count_monitor <= window_monitor;
              captured      <= 1'b1;
            end

            if (captured && cycles >= 12'(CLOSE_CYCLES - 1)) begin
              state          <= OPEN;
              gate           <= 1'b1;
              opened         <= 1'b1;
              cycles         <= '0;
              window_log2    <= monitor ? monitor_log2 : SHORT_LOG2;
              window_monitor <= monitor;
            end
          end

          default: begin
            state  <= IDLE;
            gate   <= 1'b0;
            cycles <= '0;
          end
        endcase
      end
    end
  end

  // Carry the gate across
  sync_bit gate_synchroniser (
    .clk   (div32),
    .rst_n (div32_rst_n),
    .d     (gate),
    .q     (gate_sync)
  );

  // Count and hold, div32 domain
  // edges stays still from the gate's fall until the next window opens here,
  // two div32 edges after the ref side has captured it.
  always_ff @(posedge div32 or negedge div32_rst_n) begin
    if (!div32_rst_n) begin
      gate_last <= 1'b0;
      toggle    <= 1'b0;
      edges     <= '0;
    end else begin
      gate_last <= gate_sync;

      if (gate_sync && !gate_last)
        edges <= 13'd1;
      else if (gate_sync && edges != '1)
        edges <= edges + 13'd1;

      if (!gate_sync && gate_last)
        toggle <= ~toggle;
    end
  end

endmodule
