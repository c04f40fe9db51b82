// Testbench for the mapped ornot_one
`timescale 1ns / 1ps

module ornot_one_tb;
  reg a;
  reg b;
  wire y;
  integer step;
  integer errors;

  ornot_one dut (.a(a), .b(b), .y(y));

  initial begin
    errors = 0;

    // walk every input pair
    for (step = 0; step < 4; step = step + 1) begin
      {a, b} = step;
      #1;
      $display("a=%b b=%b y=%b", a, b, y);
      if (y !== (a | ~b)) begin
        $display("MISMATCH a=%b b=%b y=%b expected %b", a, b, y, a | ~b);
        errors = errors + 1;
      end
    end

    $display("DONE %0d steps, %0d errors", step, errors);
    $finish;
  end
endmodule
