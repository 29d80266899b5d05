// Signals of the SAR trim logic and its instance, shared by both testbenches.
// Each testbench sets rst_n and fuse at time zero.

  logic       clk = 1'b0;
  logic       rst_n;
  logic       trim_en = 1'b0;
  logic       cmp = 1'b0;
  logic [4:0] fuse;
  logic [4:0] trim;
  logic       half;
  logic [4:0] code;
  logic       done;
  logic       cmp_clk;
  logic       cmp_en;

  sar_trim dut (.*);
