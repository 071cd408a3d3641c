// Conversion control with the port layout that ngspice d_cosim maps.
`timescale 1ps / 1ps

// The Icarus shim maps ports in declaration order and each vector MSB first,
// in 32-bit words, so the taps come in two halves (T31 and T16 lead).
module tdc_ctrl_cosim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        launched,
  input  logic        hit,
  input  logic [15:0] taps_high,
  input  logic [15:0] taps_low,
  output logic        arm,
  output logic [4:0]  code,
  output logic        done,
  output logic        ready,
  output logic        ovf
);

  tdc_ctrl control (
    .clk(clk),
    .rst_n(rst_n),
    .pd(pd),
    .launched(launched),
    .hit(hit),
    .taps({taps_high, taps_low}),
    .arm(arm),
    .code(code),
    .done(done),
    .ready(ready),
    .ovf(ovf)
  );

endmodule
