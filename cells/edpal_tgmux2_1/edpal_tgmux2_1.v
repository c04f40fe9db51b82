// edpal_tgmux2_1: written by make verilog (edpal.views.verilog), body from cells/edpal_tgmux2_1/cell.yaml, specify delays from lib/edpal__tt_025C_1v80.lib at table point (2, 2)
`timescale 1ns / 1ps
`celldefine
module edpal_tgmux2_1 (X, A0, A1, S);
  output X;
  input A0;
  input A1;
  input S;

  bufif0 (X, A0, S);
  bufif1 (X, A1, S);

  specify
    (A0 => X) = (0.0489, 0.0554);
    (A1 => X) = (0.0541, 0.0523);
    if (!A0 & A1) (S => X) = (0.0978, 0.1250);
    if (A0 & !A1) (S => X) = (0.1193, 0.0663);
  endspecify
endmodule
`endcelldefine
