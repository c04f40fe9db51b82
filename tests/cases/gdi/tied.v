// gdif1_1 on a net tied low

module tied (a, b, y);
  input a;
  input b;
  output y;

  wire weak;

  assign weak = 1'b0;
  edpal_gdif1_1 source (.A(a), .B(b), .Y(weak));
  edpal_rinv_1 receiver (.A(weak), .Y(y));
endmodule
