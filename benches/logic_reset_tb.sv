`timescale 1ps / 1fs

module logic_reset_tb;

  localparam int PERIOD      = 10_000;
  localparam int WAKE_CYCLES = 50;

  // MACRO PINS
  // Every input is unknown at time zero.
  logic       pd;
  logic       clk;
  logic       rst_n;
  logic       start;
  logic       stop;
  logic [4:0] code;
  logic       done;
  logic       ready;
  logic       ovf;

  ulltick_model model (
    .pd(pd), .clk(clk), .rst_n(rst_n), .start(start), .stop(stop),
    .code(code), .done(done), .ready(ready), .ovf(ovf)
  );

  // CLOCK
  bit clock_on = 1'b0;

  always begin
    #(PERIOD / 2);
    if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  // UNKNOWN OUTPUT BITS
  int reset_unknown = 0;
  int samples = 0;

  task automatic sample(input string when);
    logic [7:0] outputs;
    int         unknown;
    outputs = {code, done, ready, ovf};
    unknown = 0;
    for (int i = 0; i < 8; i++) unknown += (outputs[i] !== 1'b0 && outputs[i] !== 1'b1);
    samples++;
    reset_unknown += unknown;
    if (unknown != 0)
      $display("unknown output bits %s: code %b done %b ready %b ovf %b", when, code, done, ready,
               ovf);
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  // Random START and STOP edges, at arbitrary times against CLK.
  int seed = 7_919;

  task automatic scramble(input int n);
    repeat (n) begin
      #($unsigned($random(seed)) % 7_000 + 100);
      if ($random(seed) & 1) start = ~start;
      else                   stop = ~stop;
    end
  endtask

  // SEQUENCE
  initial begin
    // Reset while CLK is still unknown
    #1000;
    rst_n = 1'b0;
    pd    = 1'b0;
    #1000 sample("in reset, CLK unknown");

    // CLK stopped, START and STOP still unknown
    clk = 1'b1;
    #20_000 sample("in reset, CLK stopped high");
    clk = 1'b0;
    #20_000 sample("in reset, CLK stopped low");

    // CLK running
    clock_on = 1'b1;
    cycles(5);
    #1000 sample("in reset, CLK running");

    // Release with arbitrary START and STOP levels
    start = 1'b1;
    stop  = 1'b0;
    #2000 rst_n = 1'b1;
    cycles(3);
    #1000 sample("after release, CLK running");
    cycles(WAKE_CYCLES + 5);
    #1000 sample("after the wake count");

    // Reset during random edges, CLK running
    fork
      scramble(40);
      begin
        cycles(7);
        #3300 rst_n = 1'b0;
        #1 sample("reset during random edges");
        cycles(4);
        #1000 sample("in reset during random edges");
        #2100 rst_n = 1'b1;
        cycles(3);
        #1000 sample("after release during random edges");
      end
    join
    cycles(WAKE_CYCLES + 5);
    #1000 sample("after the wake that follows random edges");

    // Reset with CLK stopped, inputs unknown again
    @(negedge clk);
    clock_on = 1'b0;
    #10_000;
    start = 1'bx;
    stop  = 1'bx;
    #1000 rst_n = 1'b0;
    #1000 sample("in reset, CLK stopped, START and STOP unknown");
    #5000 rst_n = 1'b1;
    #5000 sample("after release, CLK stopped");
    start = 1'b0;
    stop  = 1'b1;
    clock_on = 1'b1;
    cycles(5);
    #1000 sample("after release, CLK restarted");
    cycles(WAKE_CYCLES + 5);
    #1000 sample("after the wake with CLK restarted");

    $display("samples = %0d", samples);
    $display("reset_unknown = %0d", reset_unknown);
    $finish(0);
  end

endmodule
