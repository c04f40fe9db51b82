// gdif1_1 on a module output

module output_port (a, b, weak, y);
  input a;
  input b;
  output weak;
  output y;

  edpal_gdif1_1 source (.A(a), .B(b), .Y(weak));
  edpal_rinv_1 receiver (.A(weak), .Y(y));
endmodule
