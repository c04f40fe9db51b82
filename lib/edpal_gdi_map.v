// Edpal GDI pair map for Yosys techmap

// Y = A | !B from edpal_gdif1_1 and its receiver
(* techmap_celltype = "$_ORNOT_" *)
module edpal_gdi_ornot (A, B, Y);
  input A;
  input B;
  output Y;

  wire weak;

  // Only edpal_rinv_1 may read the weak low of edpal_gdif1_1, so the two are placed together.
  edpal_gdif1_1 _TECHMAP_REPLACE_.gdi (.A(A), .B(B), .Y(weak));
  edpal_rinv_1 _TECHMAP_REPLACE_ (.A(weak), .Y(Y));
endmodule
