// SAR trim co-simulation wrapper

`timescale 1ns / 1ps

module sar_trim_cosim (
    input  logic [8:0]  in_vector,
    output logic [13:0] out_vector
);

  sar_trim search (
      .clk    (in_vector[8]),
      .rst_n  (in_vector[7]),
      .trim_en(in_vector[6]),
      .cmp    (in_vector[5]),
      .fuse   (in_vector[4:0]),
      .trim   (out_vector[13:9]),
      .half   (out_vector[8]),
      .code   (out_vector[7:3]),
      .done   (out_vector[2]),
      .cmp_clk(out_vector[1]),
      .cmp_en (out_vector[0])
  );

endmodule
