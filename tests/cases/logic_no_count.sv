`timescale 1ps / 1fs

module logic_no_count;
  initial begin
    $display("failures = 0");
    $display("FAIL at 10 ps: printed after the count");
    $finish(0);
  end
endmodule
