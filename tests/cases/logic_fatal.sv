`timescale 1ps / 1fs

module logic_fatal;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped after its count");
  end
endmodule
