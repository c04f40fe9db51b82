// edpal_tapvpwrvgnd_1 functional model
`timescale 1ns / 1ps
`celldefine
module edpal_tapvpwrvgnd_1 ();
endmodule
`endcelldefine
