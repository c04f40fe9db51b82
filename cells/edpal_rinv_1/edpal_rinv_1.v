// edpal_rinv_1: written by make verilog (edpal.views.verilog), body from cells/edpal_rinv_1/cell.yaml, specify delays from lib/edpal__tt_025C_1v80.lib at table point (2, 2)
`timescale 1ns / 1ps
`celldefine
module edpal_rinv_1 (Y, A);
  output Y;
  input A;

  not (Y, A);

  specify
    (A => Y) = (0.0986, 0.1023);
  endspecify
endmodule
`endcelldefine
