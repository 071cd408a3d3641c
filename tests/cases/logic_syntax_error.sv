`timescale 1ps / 1fs

module logic_syntax_error;
  initial $display("failures = 0")
endmodule
