// SAR trim self-checking testbench

`timescale 1ns / 1ps

module sar_trim_tb;

  localparam real PERIOD = 10000.0;
  localparam real BASE_MV = 470.0;
  localparam real STEP_MV = 1.3;

`include "sar_trim_harness.svh"

  real        vtrim_mv;
  integer     failures = 0;
  integer     checks = 0;

  // Reset asserted and the fuses blank from time zero
  initial begin
    rst_n = 1'b0;
    fuse = 5'd0;
  end

  always #(PERIOD / 2) clk = ~clk;

  // Model VREF against the applied code, with the half-step segment
  function automatic real vref_mv(input logic [4:0] applied, input logic half_step);
    vref_mv = BASE_MV + STEP_MV * applied - (half_step ? STEP_MV / 2.0 : 0.0);
  endfunction

  // Decide on the falling edge of the comparator clock, hold otherwise
  always @(negedge cmp_clk) cmp <= vref_mv(trim, half) > vtrim_mv;

  // Expect the code nearest to the tester voltage, within the range
  function automatic integer nearest_code(input real target_mv);
    integer rounded;
    rounded = $floor((target_mv - BASE_MV) / STEP_MV + 0.5);
    if (rounded < 0) rounded = 0;
    if (rounded > 31) rounded = 31;
    return rounded;
  endfunction

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // Run one search against a tester voltage
  task automatic search(input real target_mv);
    integer expected;
    vtrim_mv = target_mv;
    expected = nearest_code(target_mv);
    trim_en = 1'b1;
    repeat (20) @(posedge clk);
    #1;
    check(done === 1'b1, "DONE after the search");
    check(half === 1'b0, "HALF low after the search");
    check(cmp_en === 1'b0, "comparator disabled after the search");
    check(code == expected, $sformatf("target %.2f mV: code %0d, expected %0d", target_mv, code, expected));
    check(trim == code, "trim follows the code while TRIM_EN is high");
    trim_en = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check(trim == fuse, "trim follows the fuses while TRIM_EN is low");
    check(done === 1'b0, "DONE drops with TRIM_EN");
  endtask

  initial begin
    vtrim_mv = BASE_MV;
    fuse = 5'b10110;
    #(3 * PERIOD);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    check(trim == fuse, "trim follows the fuses after reset");
    check(cmp_en === 1'b0 && cmp_clk === 1'b0, "comparator idle after reset");

    // Sweep the tester voltage across and beyond the range
    for (int index = -8; index <= 8 * 31 + 8; index++) search(BASE_MV + STEP_MV * (index / 8.0 + 0.03));

    // Check the half-step segment during the decisions
    trim_en = 1'b1;
    repeat (5) @(posedge clk);
    #1;
    check(half === 1'b1 && cmp_en === 1'b1, "HALF and comparator enable during the search");
    trim_en = 1'b0;
    repeat (12) @(posedge clk);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
