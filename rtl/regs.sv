// Register block

module regs (
  input  logic        reg_clk,
  input  logic        reg_rst_n,
  input  logic        reg_en,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic [2:0]  step,
  input  logic [2:0]  band,
  input  logic [4:0]  trim,
  input  logic [12:0] count,
  input  logic        lock,
  input  logic        lol,
  input  logic        lor,
  input  logic        rate_error,
  input  logic        cal_fail,
  output logic        enable,
  output logic        restart,
  output logic        monitor_on,
  output logic        lor_on,
  output logic        band_manual,
  output logic        trim_manual,
  output logic        trim_step,
  output logic [2:0]  manual_band,
  output logic [4:0]  manual_trim,
  output logic [3:0]  window_log2,
  output logic [12:0] limit_low,
  output logic [12:0] limit_high
);

  // Addresses
  localparam logic [2:0] CONTROL    = 3'd0;
  localparam logic [2:0] MANUAL     = 3'd1;
  localparam logic [2:0] WINDOW     = 3'd2;
  localparam logic [2:0] LIMIT_LOW  = 3'd3;
  localparam logic [2:0] LIMIT_HIGH = 3'd4;
  localparam logic [2:0] STATUS     = 3'd5;
  localparam logic [2:0] CODES      = 3'd6;
  localparam logic [2:0] COUNT      = 3'd7;

  // Field positions
  localparam int unsigned CONTROL_ENABLE      = 0;
  localparam int unsigned CONTROL_RESTART     = 1;
  localparam int unsigned CONTROL_MONITOR_ON  = 2;
  localparam int unsigned CONTROL_LOR_ON      = 3;
  localparam int unsigned CONTROL_BAND_MANUAL = 4;
  localparam int unsigned CONTROL_TRIM_MANUAL = 5;
  localparam int unsigned CONTROL_TRIM_STEP   = 6;
  localparam int unsigned MANUAL_TRIM         = 0;
  localparam int unsigned MANUAL_BAND         = 8;
  localparam int unsigned WINDOW_LOG2         = 0;
  localparam int unsigned LIMIT_LOW_VALUE     = 0;
  localparam int unsigned LIMIT_HIGH_VALUE    = 0;
  localparam int unsigned STATUS_STATE        = 0;
  localparam int unsigned STATUS_LOCK         = 4;
  localparam int unsigned STATUS_LOL          = 8;
  localparam int unsigned STATUS_LOR          = 9;
  localparam int unsigned STATUS_RATE_ERROR   = 10;
  localparam int unsigned STATUS_CAL_FAIL     = 11;
  localparam int unsigned CODES_TRIM          = 0;
  localparam int unsigned CODES_BAND          = 8;
  localparam int unsigned COUNT_VALUE         = 0;

  logic        write;
  logic        read;
  logic        control_enable;
  logic        restart_write;
  logic        restart_pending;
  logic        restart_launch;
  logic        restart_toggle;
  logic        restart_sync;
  logic        restart_seen;
  logic        restart_taken;
  logic        lock_sync;
  logic [3:0]  event_inputs;
  logic [3:0]  events;
  logic [3:0]  events_last;
  logic [3:0]  events_clear;
  logic [3:0]  sticky;
  logic        lol_held;
  logic        lor_held;
  logic        rate_error_held;
  logic        cal_fail_held;
  logic [2:0]  status_state;
  logic [2:0]  codes_band;
  logic [4:0]  codes_trim;
  logic [12:0] last_count;
  logic [15:0] read_word;

  assign write = reg_en && reg_we;
  assign read  = reg_en && !reg_we;

  // Write the control registers
  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      control_enable <= 1'b1;
      monitor_on     <= 1'b1;
      lor_on         <= 1'b1;
      band_manual    <= 1'b0;
      trim_manual    <= 1'b0;
      trim_step      <= 1'b0;
      manual_band    <= 3'd4;
      manual_trim    <= 5'd16;
      window_log2    <= 4'd11;
      limit_low      <= 13'd506;
      limit_high     <= 13'd518;
    end else if (write) begin
      case (reg_addr)
        CONTROL: begin
          control_enable <= reg_wdata[CONTROL_ENABLE];
          monitor_on     <= reg_wdata[CONTROL_MONITOR_ON];
          lor_on         <= reg_wdata[CONTROL_LOR_ON];
          band_manual    <= reg_wdata[CONTROL_BAND_MANUAL];
          trim_manual    <= reg_wdata[CONTROL_TRIM_MANUAL];
          trim_step      <= reg_wdata[CONTROL_TRIM_STEP];
        end
        MANUAL: begin
          manual_trim <= reg_wdata[MANUAL_TRIM +: 5];
          manual_band <= reg_wdata[MANUAL_BAND +: 3];
        end
        WINDOW:     window_log2 <= reg_wdata[WINDOW_LOG2 +: 4];
        LIMIT_LOW:  limit_low   <= reg_wdata[LIMIT_LOW_VALUE +: 13];
        LIMIT_HIGH: limit_high  <= reg_wdata[LIMIT_HIGH_VALUE +: 13];
        default: ;
      endcase
    end
  end

  // Send each restart as a toggle
  // CONTROL.restart is never stored and reads back as 0. A restart written
  // while the last one is still crossing waits for its acknowledge, so that
  // two toggles never cancel and the sequencer always starts after the write.
  assign restart_write  = write && reg_addr == CONTROL && reg_wdata[CONTROL_RESTART];
  assign restart_launch = restart_pending && restart_toggle == restart_taken;

  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      restart_pending <= 1'b0;
      restart_toggle  <= 1'b0;
    end else begin
      restart_pending <= restart_write || (restart_pending && !restart_launch);
      if (restart_launch)
        restart_toggle <= ~restart_toggle;
    end
  end

  sync_bit restart_acknowledge (
    .clk   (reg_clk),
    .rst_n (reg_rst_n),
    .d     (restart_seen),
    .q     (restart_taken)
  );

  // Carry enable and restart to the ref domain
  // enable resets high on both sides so that bias_en can rise on the first
  // reference cycle after reset.
  sync_bit #(
    .RESET_VALUE (1'b1)
  ) enable_synchroniser (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (control_enable),
    .q     (enable)
  );

  sync_bit restart_synchroniser (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (restart_toggle),
    .q     (restart_sync)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      restart_seen <= 1'b0;
    else
      restart_seen <= restart_sync;
  end

  assign restart = restart_sync != restart_seen;

  // Bring the status bits home
  sync_bit lock_synchroniser (
    .clk   (reg_clk),
    .rst_n (reg_rst_n),
    .d     (lock),
    .q     (lock_sync)
  );

  assign event_inputs = {cal_fail, rate_error, lor, lol};

  for (genvar index = 0; index < 4; index++) begin : event_synchronisers
    sync_bit synchroniser (
      .clk   (reg_clk),
      .rst_n (reg_rst_n),
      .d     (event_inputs[index]),
      .q     (events[index])
    );
  end

  // Hold each event until a 1 is written over it
  assign events_clear = (write && reg_addr == STATUS) ?
      {reg_wdata[STATUS_CAL_FAIL], reg_wdata[STATUS_RATE_ERROR], reg_wdata[STATUS_LOR],
       reg_wdata[STATUS_LOL]} : 4'd0;

  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      events_last <= '0;
      sticky      <= '0;
    end else begin
      events_last <= events;
      sticky      <= (sticky & ~events_clear) | (events & ~events_last);
    end
  end

  assign {cal_fail_held, rate_error_held, lor_held, lol_held} = sticky;

  // Copy the codes and the count as one word
  word_sync #(
    .WIDTH (24)
  ) snapshot (
    .source_clk   (ref_clk),
    .source_rst_n (ref_rst_n),
    .source_word  ({step, band, trim, count}),
    .target_clk   (reg_clk),
    .target_rst_n (reg_rst_n),
    .target_word  ({status_state, codes_band, codes_trim, last_count})
  );

  // Select and register the read word
  always_comb begin
    read_word = '0;
    case (reg_addr)
      CONTROL: begin
        read_word[CONTROL_ENABLE]      = control_enable;
        read_word[CONTROL_MONITOR_ON]  = monitor_on;
        read_word[CONTROL_LOR_ON]      = lor_on;
        read_word[CONTROL_BAND_MANUAL] = band_manual;
        read_word[CONTROL_TRIM_MANUAL] = trim_manual;
        read_word[CONTROL_TRIM_STEP]   = trim_step;
      end
      MANUAL: begin
        read_word[MANUAL_TRIM +: 5] = manual_trim;
        read_word[MANUAL_BAND +: 3] = manual_band;
      end
      WINDOW:     read_word[WINDOW_LOG2 +: 4]       = window_log2;
      LIMIT_LOW:  read_word[LIMIT_LOW_VALUE +: 13]  = limit_low;
      LIMIT_HIGH: read_word[LIMIT_HIGH_VALUE +: 13] = limit_high;
      STATUS: begin
        read_word[STATUS_STATE +: 3] = status_state;
        read_word[STATUS_LOCK]       = lock_sync;
        read_word[STATUS_LOL]        = lol_held;
        read_word[STATUS_LOR]        = lor_held;
        read_word[STATUS_RATE_ERROR] = rate_error_held;
        read_word[STATUS_CAL_FAIL]   = cal_fail_held;
      end
      CODES: begin
        read_word[CODES_TRIM +: 5] = codes_trim;
        read_word[CODES_BAND +: 3] = codes_band;
      end
      COUNT: read_word[COUNT_VALUE +: 13] = last_count;
      default: ;
    endcase
  end

  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n)
      reg_rdata <= '0;
    else if (read)
      reg_rdata <= read_word;
  end

endmodule
