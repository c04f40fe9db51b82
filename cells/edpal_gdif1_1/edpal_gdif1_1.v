// edpal_gdif1_1: written by make verilog (edpal.views.verilog), body from cells/edpal_gdif1_1/cell.yaml, specify delays from lib/edpal__tt_025C_1v80.lib at table point (2, 2)
`timescale 1ns / 1ps
`celldefine
module edpal_gdif1_1 (Y, A, B);
  output Y;
  input A;
  input B;

  wire not_a;
  
  not (not_a, A);
  and (Y, not_a, B);

  specify
    (A => Y) = (0.0752, 0.0675);
    (B => Y) = (0.0749, 0.1848);
  endspecify
endmodule
`endcelldefine
