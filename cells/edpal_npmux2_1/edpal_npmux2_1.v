// edpal_npmux2_1: written by make verilog (edpal.views.verilog), body from cells/edpal_npmux2_1/cell.yaml, specify delays from lib/edpal__tt_025C_1v80.lib at table point (2, 2)
`timescale 1ns / 1ps
`celldefine
module edpal_npmux2_1 (Y, A0, A1, S);
  output Y;
  input A0;
  input A1;
  input S;

  wire n;
  
  bufif0 (n, A0, S);
  bufif1 (n, A1, S);
  not (Y, n);

  specify
    (A0 => Y) = (0.3344, 0.2175);
    (A1 => Y) = (0.3289, 0.2334);
    if (!A0 & A1) (S => Y) = (0.3652, 0.3357);
    if (A0 & !A1) (S => Y) = (0.3082, 0.3438);
  endspecify
endmodule
`endcelldefine
