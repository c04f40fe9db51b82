// Edpal cell stubs for Yosys

(* blackbox *)
module edpal_gdif1_1 (A, B, Y);
  input A;
  input B;
  output Y;
endmodule

(* blackbox *)
module edpal_rinv_1 (A, Y);
  input A;
  output Y;
endmodule

(* blackbox *)
module edpal_inv_1 (A, Y);
  input A;
  output Y;
endmodule
