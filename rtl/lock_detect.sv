// Lock and loss-of-lock detector

module lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [12:0] expected,
  input  logic [12:0] count,
  input  logic        count_valid,
  input  logic        count_monitor,
  input  logic        search_done,
  input  logic        tracking,
  input  logic [1:0]  reversals,
  input  logic        end_code,
  input  logic        drift,
  input  logic        late_first,
  input  logic        rate_fault,
  output logic        lock,
  output logic        lol
);

  logic count_new;
  logic count_good;
  logic count_ok;
  logic lock_ready;
  logic lost;

  // Judge each 128-cycle count taken since the trim started
  // Monitor windows are judged by the monitor alone.
  assign count_new  = count_valid && !count_monitor;
  assign count_good = count + 13'd1 >= expected && count <= expected + 13'd1;

  // Once asserted, lock drops through lol, a new search or a step away from
  // tracking. lol holds until the next search. A step away from tracking
  // (loss of reference, a failed step) drops lock without lol.
  assign lock_ready = search_done && reversals >= 2'd2 && !end_code && !drift && !late_first;
  assign lost       = lock && tracking && (end_code || drift || late_first || rate_fault);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_ok <= 1'b0;
      lock     <= 1'b0;
      lol      <= 1'b0;
    end else begin
      if (!search_done)
        count_ok <= 1'b0;
      else if (count_new)
        count_ok <= count_good;

      if (!search_done)
        lol <= 1'b0;
      else if (lost)
        lol <= 1'b1;

      if (lost || lol || !search_done || !tracking)
        lock <= 1'b0;
      else if (lock_ready && count_ok)
        lock <= 1'b1;
    end
  end

endmodule
