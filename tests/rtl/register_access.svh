// Register port access

task automatic reg_write(logic [2:0] address, logic [15:0] data);
  @(negedge reg_clk);
  reg_en = 1'b1;
  reg_we = 1'b1;
  reg_addr = address;
  reg_wdata = data;
  @(negedge reg_clk);
  reg_en = 1'b0;
  reg_we = 1'b0;
  reg_wdata = '0;
endtask

task automatic reg_read(logic [2:0] address, output logic [15:0] data);
  @(negedge reg_clk);
  reg_en = 1'b1;
  reg_we = 1'b0;
  reg_addr = address;
  @(negedge reg_clk);
  reg_en = 1'b0;
  data = reg_rdata;
endtask
