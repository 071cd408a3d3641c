`timescale 1ps / 1fs

module logic_three_failures;
  initial begin
    $display("FAIL at 10 ps: first");
    $display("failures = 3");
    $finish(0);
  end
endmodule
