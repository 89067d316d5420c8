// Background rate monitor

module monitor (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic        clear,
  input  logic        control_monitor_on,
  input  logic [3:0]  control_window_log2,
  input  logic [12:0] control_limit_low,
  input  logic [12:0] control_limit_high,
  input  logic        lock,
  input  logic [12:0] count,
  input  logic        count_valid,
  input  logic        count_monitor,
  output logic [3:0]  window_log2,
  output logic        active,
  output logic        rate_fault,
  output logic        rate_error
);

  logic        monitor_on;
  logic [12:0] limit_low;
  logic [12:0] limit_high;

  // Watch only while locked
  // The counter takes a window as a monitor window when active is high at its
  // opening, so the first one judged starts after lock.
  assign active     = monitor_on && lock;
  assign rate_fault = active && count_valid && count_monitor &&
                      (count < limit_low || count > limit_high);

  // Take the settings at each start
  // They come from the register domain without synchronisers, because they
  // are only read here while the sequencer restarts.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      monitor_on  <= 1'b0;
      window_log2 <= 4'd11;
      limit_low   <= 13'd506;
      limit_high  <= 13'd518;
    end else if (load) begin
      monitor_on  <= control_monitor_on;
      window_log2 <= control_window_log2;
      limit_low   <= control_limit_low;
      limit_high  <= control_limit_high;
    end
  end

  // Hold the error until the next search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rate_error <= 1'b0;
    else if (clear)
      rate_error <= 1'b0;
    else if (rate_fault)
      rate_error <= 1'b1;
  end

endmodule
