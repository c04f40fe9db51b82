// edpal_tapvpwrvgnd_1: written by make verilog (edpal.views.verilog), a cell with no timing arcs
`timescale 1ns / 1ps
`celldefine
module edpal_tapvpwrvgnd_1 ();
endmodule
`endcelldefine
