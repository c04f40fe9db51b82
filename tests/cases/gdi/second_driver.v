// gdif1_1 sharing its output with an inverter

module second_driver (a, b, c, y);
  input a;
  input b;
  input c;
  output y;

  wire weak;

  edpal_gdif1_1 source (.A(a), .B(b), .Y(weak));
  edpal_inv_1 driver (.A(c), .Y(weak));
  edpal_rinv_1 receiver (.A(weak), .Y(y));
endmodule
