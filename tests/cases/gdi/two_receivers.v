// gdif1_1 read by two receivers

module two_receivers (a, b, y, z);
  input a;
  input b;
  output y;
  output z;

  wire weak;

  edpal_gdif1_1 source (.A(a), .B(b), .Y(weak));
  edpal_rinv_1 receiver (.A(weak), .Y(y));
  edpal_rinv_1 second (.A(weak), .Y(z));
endmodule
