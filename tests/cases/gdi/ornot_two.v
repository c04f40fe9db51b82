// Two OR-NOT terms

module ornot_two (a, b, c, d, y, z);
  input a;
  input b;
  input c;
  input d;
  output y;
  output z;

  assign y = a | ~b;
  assign z = c | ~d;
endmodule
