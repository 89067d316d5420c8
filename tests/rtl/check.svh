// Testbench check

task automatic check(string name, bit ok);
  checks++;
  if (ok) begin
    $display("  pass %s", name);
  end else begin
    $display("  FAIL %s", name);
    failures++;
  end
endtask
