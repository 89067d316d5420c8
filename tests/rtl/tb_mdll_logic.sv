`timescale 1ps/1ps
// Logic top testbench

module tb_mdll_logic;

  localparam int REF_PERIOD = 11760;
  localparam int LAG = 3;

  logic        rst_n = 1'b0;
  logic        ref_clk = 1'b0;
  logic        div32 = 1'b0;
  logic        bb = 1'b0;
  logic        early = 1'b0;
  logic        late_first = 1'b0;
  logic [2:0]  band_preset = 3'd5;
  logic        trim_fast = 1'b0;
  logic [2:0]  band;
  logic [4:0]  trim;
  logic        inj_en;
  logic        pump_on;
  logic        clamp;
  logic        bias_en;
  logic        lock;
  logic        lol;
  logic        search_done;
  logic [12:0] count;
  logic        count_valid;

  real        div_period = 4.0 * REF_PERIOD;
  int         flip_code = 16;
  bit         force_late = 1'b0;
  logic [4:0] applied [LAG];
  int         failures = 0;
  int         checks = 0;
  longint     frame = 0;

  mdll_logic dut (
    .rst_n       (rst_n),
    .ref_clk     (ref_clk),
    .div32       (div32),
    .bb          (bb),
    .early       (early),
    .late_first  (late_first),
    .band_preset (band_preset),
    .trim_fast   (trim_fast),
    .band        (band),
    .trim        (trim),
    .inj_en      (inj_en),
    .pump_on     (pump_on),
    .clamp       (clamp),
    .bias_en     (bias_en),
    .lock        (lock),
    .lol         (lol),
    .search_done (search_done),
    .count       (count),
    .count_valid (count_valid)
  );

  // Clocks
  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  initial begin
    #(REF_PERIOD / 3);
    forever begin
      #(div_period / 2.0) div32 = 1'b1;
      #(div_period / 2.0) div32 = 1'b0;
    end
  end

  // Loop model and frame count
  always @(posedge ref_clk) begin
    #(REF_PERIOD / 10);
    frame++;
    for (int stage = LAG - 1; stage > 0; stage--)
      applied[stage] = applied[stage - 1];
    applied[0] = trim;
    bb = int'(applied[LAG - 1]) > flip_code;
    late_first = force_late;
  end

  task automatic check(string name, bit ok);
    checks++;
    if (ok) begin
      $display("  pass %s", name);
    end else begin
      $display("  FAIL %s", name);
      failures++;
    end
  endtask

  task automatic frames(int number);
    repeat (number) @(posedge ref_clk);
    #1;
  endtask

  function automatic bit outputs_known();
    return (^{band, trim, inj_en, pump_on, clamp, bias_en, lock, lol, search_done, count,
              count_valid}) !== 1'bx;
  endfunction

  function automatic logic flag(string name);
    if (name == "bias_en")
      return bias_en;
    else if (name == "inj_en")
      return inj_en;
    else if (name == "search_done")
      return search_done;
    else if (name == "lock")
      return lock;
    else if (name == "lol")
      return lol;
    return 1'bx;
  endfunction

  task automatic wait_for(string name, int limit, output longint taken);
    longint begin_frame = frame;
    while (flag(name) !== 1'b1 && frame - begin_frame < limit)
      frames(1);
    taken = frame - begin_frame;
    if (flag(name) !== 1'b1) begin
      $display("  FAIL %s not seen in %0d frames", name, limit);
      failures++;
    end
  endtask

  task automatic restart(int flip, bit fast, real ratio);
    flip_code = flip;
    trim_fast = fast;
    div_period = 4.0 * REF_PERIOD / ratio;
    force_late = 1'b0;
    for (int stage = 0; stage < LAG; stage++)
      applied[stage] = 5'd16;
    rst_n = 1'b0;
    frames(3);
    $display("  in reset: band %0d trim %0d inj_en %b pump_on %b clamp %b bias_en %b",
             band, trim, inj_en, pump_on, clamp, bias_en);
    $display("            lock %b lol %b search_done %b count %0d count_valid %b",
             lock, lol, search_done, count, count_valid);
    check("outputs known and at reset values in reset",
          outputs_known() && trim == 5'd16 && !clamp && !inj_en && !pump_on && !bias_en &&
          !lock && !lol && !search_done && !count_valid && band == band_preset);
    #(REF_PERIOD / 4);
    rst_n = 1'b1;
  endtask

  task automatic start_sequence(int flip, bit fast);
    longint taken;
    longint bias_frame;
    longint release_frame;

    wait_for("bias_en", 8, taken);
    bias_frame = frame;
    check($sformatf("bias_en %0d frames after reset release", taken), taken <= 3);

    wait_for("inj_en", 40, taken);
    release_frame = frame;
    check($sformatf("clamp off, injection and pump on %0d frames after bias_en", taken),
          taken == 16 && !clamp && pump_on && trim == 5'd16);

    wait_for("search_done", 1000, taken);
    check($sformatf("search done on code %0d (want %0d) %0d frames after release", trim, flip,
                    taken),
          trim == 5'(flip) && taken == (fast ? 24 + 141 : 96 + 336));
    check("outputs known after the search", outputs_known());
  endtask

  initial begin
    longint taken;
    longint lock_frame;
    bit     lol_seen;
    bit     lock_lost;

    $display("tb_mdll_logic: start sequence, trim search and lock on a flip-code loop model");

    $display("flip code 3");
    restart(3, 1'b0, 1.0);
    start_sequence(3, 1'b0);
    lock_frame = frame;
    wait_for("lock", 600, taken);
    check($sformatf("lock %0d frames after the search, count %0d", taken, count),
          lock && !lol && count == 13'd32);

    // Hold lock
    lol_seen = 1'b0;
    lock_lost = 1'b0;
    repeat (1500) begin
      frames(1);
      lol_seen |= lol;
      lock_lost |= !lock;
    end
    check("lock held 1500 frames, no lol",
          !lol_seen && !lock_lost && (trim == 5'd3 || trim == 5'd4));

    // One late_first frame
    $display("one late_first frame while locked");
    force_late = 1'b1;
    frames(1);
    force_late = 1'b0;
    frames(5);
    check("lol set and lock dropped", lol && !lock);
    frames(500);
    check("lol sticky, lock stays low", lol && !lock);

    $display("flip code 27, trim_fast");
    restart(27, 1'b1, 1.0);
    check("reset clears lol", !lol);
    start_sequence(27, 1'b1);
    wait_for("lock", 400, taken);
    check($sformatf("lock %0d frames after the search", taken), lock && !lol);

    // Rate error while locked
    $display("ring 10%% fast while locked");
    div_period = 4.0 * REF_PERIOD / 1.1;
    wait_for("lol", 400, taken);
    check($sformatf("lol after %0d frames on count %0d", taken, count), lol && !lock);

    // Wrong rate from the start
    $display("ring 10%% fast from the start");
    restart(12, 1'b1, 1.1);
    start_sequence(12, 1'b1);
    lock_lost = 1'b0;
    repeat (800) begin
      frames(1);
      lock_lost |= lock;
    end
    check($sformatf("no lock on count %0d, no lol", count), !lock_lost && !lol);

    // Band preset
    $display("band follows band_preset");
    band_preset = 3'd2;
    #1;
    check($sformatf("band %0d", band), band == 3'd2);

    $display("tb_mdll_logic: %0d checks, %0d failed", checks, failures);
    if (failures != 0)
      $fatal(1, "tb_mdll_logic FAILED");
    $display("tb_mdll_logic PASSED");
    $finish;
  end

endmodule
