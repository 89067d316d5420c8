`timescale 1ps/1ps
// Reset test of the logic

module reset_tb;

  localparam int REF_PERIOD = 11760;
  localparam int REG_PERIOD = 20000;

  logic        rst_n = 1'b1;
  logic        ref_clk = 1'b0;
  logic        div8 = 1'b0;
  logic        div32 = 1'b0;
  logic        bb = 1'b0;
  logic        early = 1'b0;
  logic        late_first = 1'b0;
  logic        reg_clk = 1'b0;
  logic        reg_en = 1'b0;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [2:0]  band;
  logic [4:0]  trim;
  logic        inj_en;
  logic        pump_on;
  logic        clamp;
  logic        bias_en;
  logic        lock;
  logic        lol;
  logic        search_done;
  logic [2:0]  step;
  logic [12:0] count;
  logic        count_valid;
  logic        lor;
  logic        rate_error;
  logic        cal_fail;

  mdll_logic dut (
    .rst_n       (rst_n),
    .ref_clk     (ref_clk),
    .div8        (div8),
    .div32       (div32),
    .bb          (bb),
    .early       (early),
    .late_first  (late_first),
    .reg_clk     (reg_clk),
    .reg_en      (reg_en),
    .reg_we      (reg_we),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_rdata   (reg_rdata),
    .band        (band),
    .trim        (trim),
    .inj_en      (inj_en),
    .pump_on     (pump_on),
    .clamp       (clamp),
    .bias_en     (bias_en),
    .lock        (lock),
    .lol         (lol),
    .search_done (search_done),
    .step        (step),
    .count       (count),
    .count_valid (count_valid),
    .lor         (lor),
    .rate_error  (rate_error),
    .cal_fail    (cal_fail)
  );

  // Clocks from time zero
  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;
  always #(REG_PERIOD / 2) reg_clk = ~reg_clk;

  initial begin
    #(REF_PERIOD * 84 / 100);
    forever begin
      div8 = 1'b0;
      #(REF_PERIOD / 2) div8 = 1'b1;
      #(REF_PERIOD / 2);
    end
  end

  initial begin
    #(REF_PERIOD / 3);
    forever begin
      #(2 * REF_PERIOD) div32 = 1'b1;
      #(2 * REF_PERIOD) div32 = 1'b0;
    end
  end

  function automatic int unknown_bits(logic [15:0] value, int width);
    int total = 0;
    for (int index = 0; index < width; index++)
      total += $isunknown(value[index]);
    return total;
  endfunction

  // Count the unknown output bits
  task automatic report(output int total);
    int found;
    total = 0;
    `define REPORT(name, width) \
      found = unknown_bits(16'(name), width); \
      $display("output %s bits %0d unknown %0d", `"name`", width, found); \
      total += found;
    `REPORT(reg_rdata, 16)
    `REPORT(band, 3)
    `REPORT(trim, 5)
    `REPORT(inj_en, 1)
    `REPORT(pump_on, 1)
    `REPORT(clamp, 1)
    `REPORT(bias_en, 1)
    `REPORT(lock, 1)
    `REPORT(lol, 1)
    `REPORT(search_done, 1)
    `REPORT(step, 3)
    `REPORT(count, 13)
    `REPORT(count_valid, 1)
    `REPORT(lor, 1)
    `REPORT(rate_error, 1)
    `REPORT(cal_fail, 1)
    `undef REPORT
  endtask

  initial begin
    int at_release;
    int later;

    // Power up unknown, then reset with every input driven
    $display("reset test: power-up state unknown, clocks running, inputs driven");
    #(REF_PERIOD * 2);
    rst_n = 1'b0;
    #(REF_PERIOD * 10);
    rst_n = 1'b1;
    $display("rst_n released at %0d ns", $time / 1000);

    // Let every domain see a few edges
    // div32, the slowest clock, runs at a quarter of the reference.
    repeat (8) @(posedge div32);
    repeat (8) @(posedge reg_clk);
    #1;
    $display("first look at %0d ns", $time / 1000);
    report(at_release);

    #(REF_PERIOD * 200);
    $display("second look at %0d ns", $time / 1000);
    report(later);

    $display("unknown_outputs = %0d", at_release > later ? at_release : later);
    $finish;
  end

endmodule
