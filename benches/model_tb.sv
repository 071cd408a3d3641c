// Converts a list of START times and intervals with the real-number model.
`timescale 1ps / 1fs

module model_tb;

  // The pins follow the transistor sweep deck: RST_N high at 20 ns, PD low at
  // 30 ns, CLK rising at 5 ns + n * 10 ns, START and STOP pulses of 4 ns.
  localparam realtime RESET_RELEASE = 20_000.0;
  localparam realtime WAKE_START    = 30_000.0;
  localparam realtime PULSE_WIDTH   = 4_000.0;
  localparam realtime SHOT_PERIOD   = 80_000.0;
  localparam realtime DONE_DELAY    = 5_000.0;
  localparam int      MAX_SHOTS     = 4096;

  logic       pd = 1'b1;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       stop = 1'b0;
  logic [4:0] code;
  logic       done;
  logic       ready;
  logic       ovf;

  ulltick_model model (.*);

  // CLOCK
  initial begin
    #5_000.0;
    forever begin
      clk = 1'b1;
      #5_000.0;
      clk = 1'b0;
      #5_000.0;
    end
  end

  initial begin
    #(RESET_RELEASE) rst_n = 1'b1;
  end

  initial begin
    #(WAKE_START) pd = 1'b0;
  end

  // SCHEDULE
  real start_at [MAX_SHOTS];
  real interval [MAX_SHOTS];
  int  shots;

  initial begin
    string path;
    int    file;
    real   first;
    real   second;
    if (!$value$plusargs("shots=%s", path)) $fatal(1, "model_tb: no +shots=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %s", path);
    shots = 0;
    while ($fscanf(file, "%g %g\n", first, second) == 2) begin
      if (shots == MAX_SHOTS) $fatal(1, "model_tb: more than %0d shots", MAX_SHOTS);
      start_at[shots] = first * 1e12;
      interval[shots] = second * 1e12;
      shots++;
    end
    if (!$feof(file)) $fatal(1, "model_tb: unreadable line after shot %0d in %s", shots, path);
    $fclose(file);
    if (shots == 0) $fatal(1, "model_tb: no shots in %s", path);
  end

  // EDGES
  task automatic pulse_start(input realtime at);
    #(at - $realtime) start = 1'b1;
    #(PULSE_WIDTH) start = 1'b0;
  endtask

  task automatic pulse_stop(input realtime at);
    #(at - $realtime) stop = 1'b1;
    #(PULSE_WIDTH) stop = 1'b0;
  endtask

  // RESULTS
  // The code of a shot is the first DONE inside its period, read mid-way
  // through the DONE cycle, as in the transistor run. The window closes 10 ns
  // early, so that the next shot's STOP may lead its START.
  initial begin
    #1;
    for (int n = 0; n < shots; n++) begin
      realtime begins;
      realtime ends;
      begins = start_at[n];
      ends = begins + SHOT_PERIOD - 10_000.0;
      if (begins + (interval[n] < 0 ? interval[n] : 0.0) < $realtime + 1_000.0)
        $fatal(1, "model_tb: shot %0d starts before the last one ended", n);
      fork
        pulse_start(start_at[n]);
        pulse_stop(start_at[n] + interval[n]);
        begin
          #(begins - $realtime);
          fork : result
            begin
              @(posedge done);
              #(DONE_DELAY);
              $display("shot %0d code %0d ovf %0d", n, code, ovf);
            end
            begin
              #(ends - $realtime);
              $display("shot %0d none", n);
            end
          join_any
          disable result;
        end
      join
      if (ends > $realtime) #(ends - $realtime);
    end
    $display("itotal = %g", model.itotal);
    $display("lsb_ps = %g", model.lsb_ps);
    $finish;
  end

endmodule
