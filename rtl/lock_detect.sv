// Lock and loss-of-lock detector

module lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [12:0] expected,
  input  logic [12:0] count,
  input  logic        count_valid,
  input  logic        search_done,
  input  logic [1:0]  reversals,
  input  logic        end_code,
  input  logic        drift,
  input  logic        late_first,
  output logic        lock,
  output logic        lol
);

  logic count_ok;
  logic count_good;
  logic count_bad;
  logic lock_ready;
  logic lost;

  // Judge each new count
  assign count_good = count_valid && count + 13'd1 >= expected && count <= expected + 13'd1;
  assign count_bad  = count_valid && !count_good;

  // Once asserted, lock drops only through lol or a new search. A count
  // outside the window while locked also sets lol, which holds until the
  // next search.
  assign lock_ready = search_done && reversals >= 2'd2 && !end_code && !drift && !late_first;
  assign lost       = lock && (end_code || drift || late_first || count_bad);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_ok <= 1'b0;
      lock     <= 1'b0;
      lol      <= 1'b0;
    end else begin
      if (count_valid)
        count_ok <= count_good;

      if (!search_done)
        lol <= 1'b0;
      else if (lost)
        lol <= 1'b1;

      if (lost || lol || !search_done)
        lock <= 1'b0;
      else if (lock_ready && count_ok)
        lock <= 1'b1;
    end
  end

endmodule
