`timescale 1ps/1ps
// Loss-of-reference and holdover testbench

module tb_holdover;

  localparam int REF_PERIOD = 11760;
  localparam int REG_PERIOD = 20000;

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] MANUAL  = 3'd1;
  localparam logic [2:0] STATUS  = 3'd5;

  localparam logic [15:0] RUN     = 16'h000D;
  localparam logic [15:0] NO_LOR  = 16'h0005;
  localparam logic [15:0] RESTART = 16'h0002;
  localparam logic [15:0] PRESET  = 16'h0070;

  localparam logic [2:0] STEP_SEARCH   = 3'd2;
  localparam logic [2:0] STEP_ACQUIRE  = 3'd3;
  localparam logic [2:0] STEP_TRIM     = 3'd4;
  localparam logic [2:0] STEP_TRACK    = 3'd5;
  localparam logic [2:0] STEP_HOLDOVER = 3'd6;

  logic        rst_n = 1'b0;
  logic        ref_clk = 1'b0;
  logic        div8 = 1'b0;
  logic        div32 = 1'b0;
  logic        bb = 1'b0;
  logic        early = 1'b0;
  logic        late_first;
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

  // Ring and reference model
  // early and late stand for a reference that injection has not yet caught.
  // The ring runs free at ring_period (one div8 cycle). While aligned, the
  // reference rises two thirds of a frame after div8 falls, as in lock. While clamped the
  // ring runs at its band's rate, with injection on it follows the
  // reference, and otherwise it keeps its last rate, as with the pump held.
  // Without injection the ring's own edge passes, so late_first is set.
  real    ref_period = REF_PERIOD;
  real    ring_period = REF_PERIOD;
  real    band_rate[8] = '{0.70, 0.76, 0.82, 0.88, 0.92, 0.99, 1.05, 1.11};
  bit     ref_running = 1'b1;
  bit     aligned = 1'b1;
  logic   stop_level = 1'b1;
  longint last_edge = 0;
  longint ref_edges = 0;
  real    zero_code = 9.5;
  real    error = 0.0;
  bit     lol_seen = 1'b0;
  int     div8_count = 0;

  int failures = 0;
  int checks = 0;

  bit     late = 1'b0;

  assign late_first = !inj_en || late;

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

  always #(REG_PERIOD / 2) reg_clk = ~reg_clk;

  // Ring
  always begin
    if (clamp === 1'b1 && !$isunknown(band))
      ring_period = ref_period / band_rate[band];
    else if (inj_en === 1'b1 && ref_running)
      ring_period = ref_period;
    #(ring_period / 2.0) div8 = 1'b1;
    div8_count++;
    if (div8_count % 2 == 0)
      div32 = ~div32;
    #(ring_period / 2.0) div8 = 1'b0;
  end

  // Reference
  always begin
    if (ref_running) begin
      if (aligned) begin
        @(negedge div8);
        #(ring_period * 0.66);
      end else begin
        #(ref_period / 2.0);
      end
      if (ref_running && !ref_clk) begin
        ref_clk = 1'b1;
        last_edge = $time;
        ref_edges++;
      end
      // Fall well before the next div8 edge while aligned
      #(aligned ? ring_period / 16.0 : ref_period / 2.0);
      if (ref_running || !stop_level)
        ref_clk = 1'b0;
    end else begin
      #(REF_PERIOD / 8);
    end
  end

  // Sampler once a frame
  always @(posedge ref_clk) begin
    #1000;
    error += 0.35 * (zero_code - real'(trim) - error);
    bb = error < 0.0;
  end

  always @(posedge lol)
    lol_seen = 1'b1;

  `include "check.svh"

  task automatic frames(int number);
    repeat (number) @(posedge ref_clk);
    #1;
  endtask

  `include "register_access.svh"

  // Preset band 5 and trim 9 with short counts, and wait for lock
  task automatic preset_lock(logic [15:0] control, output bit locked);
    longint start;
    rst_n = 1'b0;
    #(REF_PERIOD * 4);
    rst_n = 1'b1;
    repeat (3) @(posedge reg_clk);
    reg_write(MANUAL, 16'h0509);
    reg_write(CONTROL, control | PRESET | RESTART);
    start = ref_edges;
    while (!lock && ref_edges - start < 1000)
      frames(1);
    frames(20);
    locked = lock;
    lol_seen = 1'b0;
  endtask

  task automatic stop_reference(logic level);
    @(posedge ref_clk);
    if (!level)
      @(negedge ref_clk);
    #1;
    stop_level = level;
    ref_running = 1'b0;
  endtask

  // Wait for the pump after a holdover, which comes on after a frame with neither flag
  task automatic wait_pump(longint mark);
    longint start = ref_edges;
    while (!pump_on && ref_edges - start < 20)
      frames(1);
    check($sformatf("pump on %0d frames into acquisition, %0d edges after the return", ref_edges - start,
                    ref_edges - mark),
          pump_on && inj_en && step == STEP_ACQUIRE && ref_edges - start >= 4 && ref_edges - start <= 8);
  endtask

  // Wait for the flag; returns its delay after the last edge in reference periods
  task automatic flag_delay(int limit, output real periods);
    longint start = $time;
    while (!lor && $time - start < longint'(limit) * REF_PERIOD)
      #(REF_PERIOD / 32);
    periods = lor ? real'($time - last_edge) / ref_period : -1.0;
  endtask

  initial begin
    bit          locked;
    real         periods;
    logic [2:0]  kept_band;
    logic [4:0]  kept_trim;
    longint      mark;
    bit          quiet;
    bit          kept;
    logic [15:0] data;

    $display("tb_holdover: logic top with a ring that runs on when the reference stops");

    for (int level = 1; level >= 0; level--) begin
      $display("reference stops %s after lock", level ? "high" : "low");
      preset_lock(RUN, locked);
      check($sformatf("locked on band %0d trim %0d", band, trim), locked && dut.lor_arm);
      kept_band = band;
      kept_trim = trim;

      stop_reference(1'(level));
      flag_delay(20, periods);
      check($sformatf("lor %0.2f periods after the last edge", periods),
            periods > 3.0 && periods <= 4.0);
      #1;
      check("injection and pump off, lock low with the flag", !inj_en && !pump_on && !lock);

      // Codes kept while away
      quiet = 1'b1;
      repeat (200) begin
        @(posedge div8);
        quiet &= lor && !inj_en && !pump_on && !lock && band == kept_band && trim == kept_trim;
      end
      check("flag, outputs and codes held for 200 div8 cycles", quiet);

      // Return at the same rate
      ref_running = 1'b1;
      mark = ref_edges;
      while (step != STEP_HOLDOVER && ref_edges - mark < 10)
        frames(1);
      check($sformatf("holdover step %0d edges after the return", ref_edges - mark),
            step == STEP_HOLDOVER && !inj_en && !pump_on);
      while (lor && ref_edges - mark < 40)
        frames(1);
      check($sformatf("lor cleared %0d edges after the return", ref_edges - mark),
            !lor && ref_edges - mark >= 16 && ref_edges - mark <= 19);
      kept = 1'b1;
      while (step == STEP_HOLDOVER && ref_edges - mark < 400) begin
        kept &= band == kept_band && trim == kept_trim && !inj_en && !lock;
        frames(1);
      end
      check($sformatf("acquisition again %0d edges after the return, band %0d trim %0d, pump held", ref_edges
                      - mark, band, trim),
            step == STEP_ACQUIRE && kept && band == kept_band && trim == kept_trim && inj_en &&
            !pump_on && !dut.lor_arm);
      wait_pump(mark);
      while (step != STEP_TRIM && ref_edges - mark < 600)
        frames(1);
      frames(2);
      check($sformatf("trim restarts from the kept code %0d", trim), trim == kept_trim);
      while (!lock && ref_edges - mark < 1200)
        frames(1);
      frames(1);
      check($sformatf("lock again %0d edges after the return", ref_edges - mark),
            lock && dut.lor_arm);
      frames(20);
      reg_read(STATUS, data);
      check($sformatf("no lol on the way, STATUS 0x%04h has lor", data),
            !lol_seen && data[9] && !data[8] && !data[11]);
    end

    // Reference back at 75 MHz after lock at 95 MHz
    $display("reference lost at 95 MHz, back at 75 MHz");
    ref_period = REF_PERIOD * 85.0 / 95.0;
    preset_lock(RUN, locked);
    check($sformatf("locked at 95 MHz on band %0d", band), locked);
    stop_reference(1'b1);
    flag_delay(20, periods);
    check($sformatf("lor %0.2f periods after the last edge", periods),
          periods > 3.0 && periods <= 4.0);
    #(REF_PERIOD * 20);
    aligned = 1'b0;
    ref_period = REF_PERIOD * 85.0 / 75.0;
    ref_running = 1'b1;
    mark = ref_edges;
    while (step != STEP_SEARCH && ref_edges - mark < 400)
      frames(1);
    check($sformatf("band search %0d edges after the return, count %0d", ref_edges - mark, count),
          step == STEP_SEARCH && clamp && !inj_en && !dut.lor_arm && count > 13'd33);
    while (!inj_en && ref_edges - mark < 1200)
      frames(1);
    aligned = 1'b1;
    check($sformatf("acquisition on band %0d after the search", band),
          step == STEP_ACQUIRE && band == 3'd4);
    while (!lock && ref_edges - mark < 3000)
      frames(1);
    check($sformatf("lock at 75 MHz %0d edges after the return", ref_edges - mark), lock);
    ref_period = REF_PERIOD;

    // Reference that never returns
    $display("reference that never returns");
    preset_lock(RUN, locked);
    stop_reference(1'b0);
    flag_delay(20, periods);
    quiet = 1'b1;
    repeat (3000) begin
      @(posedge div8);
      quiet &= lor && !inj_en && !pump_on && !lock;
    end
    check("flag, pump hold and injection off for 3000 div8 cycles", quiet);
    ref_running = 1'b1;
    frames(10);

    // lor_on low
    $display("lor_on low");
    preset_lock(NO_LOR, locked);
    check("locked, detector not armed", locked && !dut.lor_arm);
    stop_reference(1'b1);
    quiet = 1'b1;
    repeat (40) begin
      @(posedge div8);
      quiet &= !lor && inj_en && pump_on;
    end
    check("no flag, injection and pump stay on", quiet);
    ref_running = 1'b1;
    frames(10);

    // Returns that injection alone does not catch
    $display("reference returns out of the window");
    for (int crossing = 1; crossing >= 0; crossing--) begin
      preset_lock(RUN, locked);
      stop_reference(1'b1);
      flag_delay(20, periods);
      early = 1'b1;
      ref_running = 1'b1;
      mark = ref_edges;
      while (step != STEP_ACQUIRE && ref_edges - mark < 400)
        frames(1);
      mark = ref_edges;
      quiet = 1'b1;
      repeat (crossing ? 20 : 500) begin
        frames(1);
        quiet &= inj_en && !pump_on && step == STEP_ACQUIRE;
      end
      check($sformatf("pump held over %0d early frames", ref_edges - mark), quiet);
      if (crossing) begin
        early = 1'b0;
        late = 1'b1;
      end
      while (!pump_on && ref_edges - mark < 600)
        frames(1);
      check($sformatf("pump on %0d frames into acquisition, %0s", ref_edges - mark,
                      crossing ? "after a switch to late frames" : "with every frame early"),
            pump_on && (crossing ? ref_edges - mark <= 24 : ref_edges - mark >= 510 && ref_edges - mark <= 514));
      early = 1'b0;
      late = 1'b0;
      mark = ref_edges;
      while (!lock && ref_edges - mark < 1200)
        frames(1);
      check($sformatf("lock %0d edges later", ref_edges - mark), lock);
    end

    // A return that injects in every other window
    // A reference that falls inside the window just after an injection at
    // the opening reads as an early or a clean frame, and the next window
    // passes late.
    for (int injected_early = 0; injected_early <= 1; injected_early++) begin
      string injected;
      injected = injected_early ? "early" : "neither flag";
      $display("reference that injects in every other window after the return, read as %s", injected);
      preset_lock(RUN, locked);
      stop_reference(1'b1);
      flag_delay(20, periods);
      ref_running = 1'b1;
      mark = ref_edges;
      while (step != STEP_ACQUIRE && ref_edges - mark < 400)
        frames(1);
      mark = ref_edges;
      quiet = 1'b1;
      repeat (40) begin
        late = !late;
        early = 1'(injected_early) && !late;
        frames(1);
        quiet &= inj_en && !pump_on && step == STEP_ACQUIRE;
      end
      check($sformatf("pump held over %0d frames that alternate between late and %s", ref_edges - mark,
                      injected), quiet);
      late = 1'b0;
      early = 1'b0;
      mark = ref_edges;
      while (!pump_on && ref_edges - mark < 20)
        frames(1);
      check($sformatf("pump on %0d frames after two frames in a row with neither flag", ref_edges - mark),
            pump_on && ref_edges - mark >= 2 && ref_edges - mark <= 4);
      mark = ref_edges;
      while (!lock && ref_edges - mark < 1200)
        frames(1);
      check($sformatf("lock %0d edges later", ref_edges - mark), lock);
    end

    // Loss during the trim, before lock
    $display("reference stops during the trim");
    rst_n = 1'b0;
    #(REF_PERIOD * 4);
    rst_n = 1'b1;
    repeat (3) @(posedge reg_clk);
    reg_write(MANUAL, 16'h0509);
    reg_write(CONTROL, RUN | PRESET | RESTART);
    while (step != STEP_TRIM)
      frames(1);
    frames(4);
    check("detector armed with the trim", dut.lor_arm && !search_done);
    kept_band = band;
    kept_trim = trim;
    stop_reference(1'b1);
    flag_delay(20, periods);
    check($sformatf("lor %0.2f periods after the last edge", periods), periods > 3.0 && periods <= 4.0);
    #1;
    check("injection and pump off with the flag", !inj_en && !pump_on && !lock);
    quiet = 1'b1;
    repeat (200) begin
      @(posedge div8);
      quiet &= lor && !inj_en && !pump_on && band == kept_band && trim == kept_trim && step == STEP_TRIM;
    end
    check("flag, outputs and codes held for 200 div8 cycles", quiet);
    ref_running = 1'b1;
    mark = ref_edges;
    while (step != STEP_HOLDOVER && ref_edges - mark < 10)
      frames(1);
    check($sformatf("holdover step %0d edges after the return", ref_edges - mark),
          step == STEP_HOLDOVER && !inj_en && !pump_on);
    while (step == STEP_HOLDOVER && ref_edges - mark < 400)
      frames(1);
    check($sformatf("acquisition again %0d edges after the return, band %0d trim %0d, pump held",
                    ref_edges - mark, band, trim),
          step == STEP_ACQUIRE && band == kept_band && trim == kept_trim && inj_en && !pump_on &&
          !dut.lor_arm);
    wait_pump(mark);
    while (!lock && ref_edges - mark < 1200)
      frames(1);
    frames(1);
    check($sformatf("lock %0d edges after the return, trim %0d", ref_edges - mark, trim), lock && dut.lor_arm);

    $display("tb_holdover: %0d checks, %0d failed", checks, failures);
    if (failures != 0)
      $fatal(1, "tb_holdover FAILED");
    $display("tb_holdover PASSED");
    $finish;
  end

  // Watchdog
  initial begin
    #(longint'(REF_PERIOD) * 40000);
    $fatal(1, "tb_holdover timed out");
  end

endmodule
