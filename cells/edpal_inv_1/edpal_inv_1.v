// edpal_inv_1 functional model
`timescale 1ns / 1ps
`celldefine
module edpal_inv_1 (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
`endcelldefine
