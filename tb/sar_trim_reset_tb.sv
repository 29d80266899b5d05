// SAR trim reset test

`timescale 1ns / 1ps

module sar_trim_reset_tb;

`include "sar_trim_harness.svh"

  integer     unknown = 0;

  // rst_n starts unknown, as at power-up, and the fuses hold a code
  initial fuse = 5'b01101;

  always #5000 clk = ~clk;

  // Count unknown output bits
  task automatic count_unknown(input string when);
    logic [17:0] outputs;
    outputs = {trim, half, code, done, cmp_clk, cmp_en, 3'b000};
    for (int index = 0; index < 18; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown++;
    $display("%s: trim=%b half=%b code=%b done=%b cmp_clk=%b cmp_en=%b", when, trim, half, code, done,
             cmp_clk, cmp_en);
  endtask

  // Assert reset from an unknown level, as at power-up
  initial begin
    #1 rst_n = 1'b0;
    #1;
    count_unknown("in reset");
    #20000;
    count_unknown("in reset, clock running");
    rst_n = 1'b1;
    #20000;
    count_unknown("after reset");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
