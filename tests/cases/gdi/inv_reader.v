// gdif1_1 read by a plain inverter

module inv_reader (a, b, y);
  input a;
  input b;
  output y;

  wire weak;

  edpal_gdif1_1 source (.A(a), .B(b), .Y(weak));
  edpal_inv_1 reader (.A(weak), .Y(y));
endmodule
