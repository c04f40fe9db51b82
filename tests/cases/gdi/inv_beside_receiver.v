// gdif1_1 read by its receiver and a plain inverter

module inv_beside_receiver (a, b, y, z);
  input a;
  input b;
  output y;
  output z;

  wire weak;

  edpal_gdif1_1 source (.A(a), .B(b), .Y(weak));
  edpal_rinv_1 receiver (.A(weak), .Y(y));
  edpal_inv_1 reader (.A(weak), .Y(z));
endmodule
