// One OR-NOT term

module ornot_one (a, b, y);
  input a;
  input b;
  output y;

  assign y = a | ~b;
endmodule
