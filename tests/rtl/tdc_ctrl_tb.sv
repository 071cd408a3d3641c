`timescale 1ps / 1ps

module tdc_ctrl_tb;

  localparam int PERIOD         = 10_000;
  localparam int LSB            = 250;
  localparam int WAKE_CYCLES    = 50;
  localparam int TIMEOUT_CYCLES = 4;
  localparam int DRAIN_CYCLES   = 2;

  // DUT PINS
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b1;
  logic        start = 1'b0;
  logic        stop = 1'b0;
  logic        launched;
  logic        hit;
  logic [31:0] taps;
  logic        arm;
  logic [4:0]  code;
  logic        done;
  logic        ready;
  logic        ovf;

  tdc_ctrl #(
    .WAKE_CYCLES(WAKE_CYCLES),
    .TIMEOUT_CYCLES(TIMEOUT_CYCLES),
    .DRAIN_CYCLES(DRAIN_CYCLES)
  ) dut (
    .clk(clk), .rst_n(rst_n), .pd(pd), .launched(launched), .hit(hit), .taps(taps),
    .arm(arm), .code(code), .done(done), .ready(ready), .ovf(ovf)
  );

  // CLOCK
  bit clock_on = 1'b1;

  always begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
    else          clk = 1'b0;
  end

  // LAUNCH AND STOP FLOPS
  // Both are dfrtp_1 in the macro, with D = ARM and RESET_B = ARM.
  always @(posedge start or negedge arm)
    if (!arm) launched <= 1'b0;
    else      launched <= arm;

  always @(posedge stop or negedge arm)
    if (!arm) hit <= 1'b0;
    else      hit <= arm;

  // DELAY LINE
  // Transport delay of one LSB a stage, so tap i rises (i + 1) LSB after launch.
  logic [31:0] line = '0;

  always @(launched) line[0] <= #(LSB) launched;

  for (genvar i = 1; i < 32; i++) begin : g_stage
    always @(line[i-1]) line[i] <= #(LSB) line[i-1];
  end

  // TAP FLIP-FLOPS
  // Bubbles are injected as an XOR mask on the sampled taps.
  logic [31:0] bubbles = '0;

  always @(posedge hit) taps <= line ^ bubbles;

  // BOOKKEEPING
  int  checks;
  int  failures;
  int  reset_unknown;
  int  done_count;
  time done_time;
  time stop_time;
  time ready_time;

  function automatic int unknown_bits(input logic [8:0] value);
    int n = 0;
    for (int i = 0; i < 9; i++) n += (value[i] !== 1'b0 && value[i] !== 1'b1);
    return n;
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  always @(posedge done) begin
    done_count++;
    done_time = $time;
  end

  always @(posedge ready) ready_time = $time;

  // MONITORS
  bit monitors_on = 1'b0;
  int done_width = 0;

  // Sampled 1 ps after the falling edge to stay clear of stimulus at the same time.
  always @(negedge clk) begin
    #1;
    if (monitors_on) begin
      if (unknown_bits({arm, code, done, ready, ovf}) != 0)
        check(1'b0, $sformatf("unknown output arm=%b code=%b done=%b ready=%b ovf=%b",
                              arm, code, done, ready, ovf));
      if (pd && (arm || ready)) check(1'b0, "ARM or READY high while PD is high");
      if (arm && !ready) check(1'b0, "ARM high while READY is low");
      done_width = done ? done_width + 1 : 0;
      if (done_width > 1) check(1'b0, "DONE high for more than one cycle");
    end
  end

  always @(posedge pd) begin
    #1;
    if (monitors_on) check(!arm && !ready, "ARM and READY must fall as PD rises");
  end

  // STIMULUS HELPERS
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic wait_armed();
    int n = 0;
    while (arm !== 1'b1 && n < 200) begin
      @(posedge clk);
      n++;
    end
    check(arm === 1'b1, "ARM did not rise");
  endtask

  // Pulse START and STOP with STOP interval_ps after START (negative: STOP first).
  task automatic edges(input int interval_ps, input int start_width, input int stop_count,
                       input int stop_spacing);
    int start_delay;
    int stop_delay;
    start_delay = (interval_ps < 0) ? -interval_ps : 0;
    stop_delay  = (interval_ps < 0) ? 0 : interval_ps;
    fork
      begin
        #(start_delay) start = 1'b1;
        #(start_width) start = 1'b0;
      end
      begin
        for (int s = 0; s < stop_count; s++) begin
          #(s == 0 ? stop_delay : stop_spacing - 1000);
          if (s == 0) stop_time = $time;
          stop = 1'b1;
          #1000 stop = 1'b0;
        end
      end
    join
  endtask

  // One conversion from an armed state, checked against the expected result.
  task automatic shot(input int interval_ps, input int phase, input logic [31:0] mask,
                      input logic [4:0] expect_code, input bit expect_ovf, input string name,
                      input int start_width = 3000, input int stop_count = 1,
                      input int stop_spacing = 3000);
    int pulses;
    wait_armed();
    @(posedge clk);
    #(phase);
    bubbles = mask;
    pulses  = done_count;
    edges(interval_ps, start_width, stop_count, stop_spacing);
    cycles(8);
    check(done_count == pulses + 1, $sformatf("%s: %0d DONE pulses, expected 1", name,
                                               done_count - pulses));
    check(code === expect_code && ovf === expect_ovf,
          $sformatf("%s: code %0d ovf %b, expected %0d ovf %b", name, code, ovf,
                    expect_code, expect_ovf));
    check(done_time - stop_time <= 5 * PERIOD,
          $sformatf("%s: STOP to DONE %0t ps", name, done_time - stop_time));
    bubbles = '0;
  endtask

  // Edges that must give no result.
  task automatic no_result(input int interval_ps, input bit with_start, input bit with_stop,
                           input string name);
    int pulses;
    pulses = done_count;
    fork
      if (with_start) begin
        start = 1'b1;
        #3000 start = 1'b0;
      end
      if (with_stop) begin
        #(interval_ps) stop = 1'b1;
        #1000 stop = 1'b0;
      end
    join
    cycles(8);
    check(done_count == pulses, $sformatf("%s: unexpected DONE", name));
  endtask

  // READY must rise on exactly the clock edge that ends the wake count, two
  // synchroniser edges plus WAKE_CYCLES after the release.
  task automatic expect_ready(input time released, input string name);
    cycles(WAKE_CYCLES + 1);
    #1;
    check(ready === 1'b0, $sformatf("%s: READY early", name));
    @(posedge clk);
    #1;
    check(ready === 1'b1 && arm === 1'b1, $sformatf("%s: READY or ARM late", name));
    check(ready_time - released >= WAKE_CYCLES * PERIOD && ready_time - released <= 530_000,
          $sformatf("%s: READY %0t ps after release", name, ready_time - released));
  endtask

  task automatic wake(input string name);
    pd = 1'b0;
    ready_time = 0;
    expect_ready($time, name);
  endtask

  // TESTS
  initial begin
    int phase;
    int k;
    time released;
    int pd_delays[5];

    pd_delays = '{1000, 10_000, 19_000, 24_000, 33_000};

    // Reset with PD high
    cycles(3);
    reset_unknown = unknown_bits({arm, code, done, ready, ovf});
    check(reset_unknown == 0, "unknown outputs in reset");
    check(arm === 0 && ready === 0 && done === 0, "ARM, READY or DONE high in reset");
    #(PERIOD / 4) rst_n = 1'b1;
    monitors_on = 1'b1;
    cycles(20);
    check(ready === 1'b0 && arm === 1'b0, "READY or ARM high with PD high");

    // Wake
    #(PERIOD / 3);
    wake("first wake");

    // Codes 0 to 31 and overflow, at several clock phases
    for (k = 0; k <= 35; k++) begin
      phase = (k * 1370) % PERIOD;
      shot(k * LSB + LSB / 2, phase, '0, (k > 31) ? 5'd31 : 5'(k), k >= 32,
           $sformatf("code %0d", k));
    end
    shot(12_000, 4000, '0, 5'd31, 1'b1, "interval beyond range");

    // Bubbles at the edge and inside the code
    for (k = 4; k <= 28; k += 4) begin
      shot(k * LSB + LSB / 2, 2000, 32'b11 << (k - 1), 5'(k), 1'b0,
           $sformatf("swapped pair at code %0d", k));
      shot(k * LSB + LSB / 2, 7000, 32'b1 << ((k - 1) / 2), 5'(k), 1'b0,
           $sformatf("zero inside code %0d", k));
      shot(k * LSB + LSB / 2, 500, 32'b1 << (k + 2), 5'(k), 1'b0,
           $sformatf("stray one above code %0d", k));
    end
    shot(2 * LSB + LSB / 2, 3000, 32'b11 << 1, 5'd2, 1'b0, "swapped pair at code 2");
    shot(5 * LSB + LSB / 2, 3000, 32'b1, 5'd5, 1'b0, "missing T0 at code 5");
    shot(30 * LSB + LSB / 2, 3000, 32'b11 << 29, 5'd30, 1'b0, "swapped pair at code 30");
    shot(32 * LSB + LSB / 2, 3000, 32'h8000_0000, 5'd31, 1'b0, "missing T31");
    shot(32 * LSB + LSB / 2, 3000, 32'h4000_0000, 5'd31, 1'b1, "zero in T30 at overflow");

    // STOP just pulses START, with START seen one cycle after STOP
    wait_armed();
    @(posedge clk);
    #(PERIOD - 200);
    begin
      int pulses;
      pulses = done_count;
      edges(-300, 3000, 1, 0);
      cycles(8);
      check(done_count == pulses + 1 && code === 5'd0 && ovf === 1'b0,
            "STOP 300 ps pulses START, across a clock edge, must give code 0");
      check(done_time - stop_time <= 5 * PERIOD, "STOP to DONE with START one cycle late");
    end
    shot(-400, 5000, '0, 5'd0, 1'b0, "STOP pulses START");

    // No STOP: timeout with code 31 and OVF
    for (phase = 1000; phase < PERIOD; phase += 3000) begin
      int pulses;
      time launch;
      wait_armed();
      @(posedge clk);
      #(phase);
      pulses = done_count;
      launch = $time;
      start = 1'b1;
      #3000 start = 1'b0;
      cycles(TIMEOUT_CYCLES + 6);
      check(done_count == pulses + 1 && code === 5'd31 && ovf === 1'b1,
            $sformatf("no STOP at phase %0d: code %0d ovf %b", phase, code, ovf));
      check(done_time - launch > (TIMEOUT_CYCLES + 2) * PERIOD &&
            done_time - launch <= (TIMEOUT_CYCLES + 3) * PERIOD,
            $sformatf("timeout DONE %0t ps after START", done_time - launch));
    end
    shot(5 * LSB + LSB / 2, 2000, '0, 5'd5, 1'b0, "after timeout");

    // STOP without START
    for (phase = 500; phase < PERIOD; phase += 2500) begin
      time dropped;
      wait_armed();
      @(posedge clk);
      #(phase);
      no_result(0, 1'b0, 1'b1, $sformatf("STOP without START at phase %0d", phase));
      check(arm === 1'b1, "ARM must return after a lone STOP");
    end
    shot(9 * LSB + LSB / 2, 6000, '0, 5'd9, 1'b0, "after lone STOP");

    // Two STOP edges: only the first one counts
    shot(6 * LSB + LSB / 2, 1500, '0, 5'd6, 1'b0, "two STOP edges", 3000, 2, 4000);
    shot(20 * LSB + LSB / 2, 8000, '0, 5'd20, 1'b0, "three STOP edges", 3000, 3, 2000);

    // Short START pulse still launches a full step
    shot(24 * LSB + LSB / 2, 4500, '0, 5'd24, 1'b0, "4 ns START pulse", 4000);
    shot(30 * LSB + LSB / 2, 4500, '0, 5'd30, 1'b0, "200 ps START pulse", 200);

    // START already high when ARM rises does not launch
    wait_armed();
    @(posedge clk);
    #3000 start = 1'b1;
    #1000 stop = 1'b1;
    #1000 stop = 1'b0;
    wait (arm === 1'b0);
    begin
      int pulses;
      pulses = done_count;
      wait_armed();
      check(start === 1'b1, "START still high at arming");
      cycles(2);
      #2000 stop = 1'b1;
      #1000 stop = 1'b0;
      start = 1'b0;
      cycles(8);
      check(done_count == pulses, "START high at arming must not launch");
    end
    shot(12 * LSB + LSB / 2, 3000, '0, 5'd12, 1'b0, "after START high at arming");

    // STOP and START while not armed, during wake
    pd = 1'b1;
    cycles(5);
    pd = 1'b0;
    released = $time;
    cycles(20);
    no_result(4000, 1'b1, 1'b1, "edges during wake");
    wait_armed();
    check($time - released >= WAKE_CYCLES * PERIOD, "ARM early after edges during wake");
    shot(15 * LSB + LSB / 2, 3000, '0, 5'd15, 1'b0, "after edges during wake");

    // STOP during the drain
    wait_armed();
    @(posedge clk);
    #1000;
    begin
      int pulses;
      pulses = done_count;
      edges(3 * LSB + LSB / 2, 2000, 1, 0);
      wait (arm === 1'b0);
      #2000 stop = 1'b1;
      #1000 stop = 1'b0;
      start = 1'b1;
      #1000 start = 1'b0;
      cycles(8);
      check(done_count == pulses + 1 && code === 5'd3, "edges during the drain");
    end
    shot(7 * LSB + LSB / 2, 3000, '0, 5'd7, 1'b0, "after edges during the drain");

    // PD during a conversion, from launch to the encode cycle
    foreach (pd_delays[k]) begin
      int pulses;
      wait_armed();
      @(posedge clk);
      #2000;
      pulses = done_count;
      start = 1'b1;
      #500 stop = 1'b1;
      #(pd_delays[k] - 500) pd = 1'b1;
      #1;
      check(arm === 1'b0 && ready === 1'b0, "PD must drop ARM and READY at once");
      #2000;
      stop  = 1'b0;
      start = 1'b0;
      cycles(12);
      check(done_count == pulses,
            $sformatf("DONE after PD %0d ps into a conversion", pd_delays[k]));
      #(PERIOD / 5);
      wake($sformatf("wake after PD during conversion %0d", k));
      shot(18 * LSB + LSB / 2, 3000, '0, 5'd18, 1'b0, "after PD during conversion");
    end

    // Reset with PD low
    @(posedge clk);
    #3000 rst_n = 1'b0;
    #1;
    check(arm === 0 && ready === 0 && done === 0, "reset with PD low must clear outputs");
    cycles(2);
    #4000 rst_n = 1'b1;
    ready_time = 0;
    expect_ready($time, "reset with PD low");
    shot(21 * LSB + LSB / 2, 3000, '0, 5'd21, 1'b0, "after reset with PD low");

    // PD while CLK is stopped, with the clock gated before and after PD rises
    for (k = 0; k < 2; k++) begin
      wait_armed();
      @(negedge clk);
      #1000;
      if (k == 0) clock_on = 1'b0;
      #1000 pd = 1'b1;
      #1;
      check(arm === 1'b0 && ready === 1'b0, "PD with CLK stopped must drop ARM and READY");
      #2000 clock_on = 1'b0;
      #50_000 pd = 1'b0;
      #50_000 clock_on = 1'b1;
      ready_time = 0;
      expect_ready($time, $sformatf("PD with CLK stopped, order %0d", k));
      shot(25 * LSB + LSB / 2, 3000, '0, 5'd25, 1'b0, "after PD with CLK stopped");
    end

    // PD pulse shorter than one cycle
    for (phase = 1000; phase < PERIOD; phase += 4000) begin
      wait_armed();
      @(posedge clk);
      #(phase) pd = 1'b1;
      #1;
      check(arm === 1'b0 && ready === 1'b0, "short PD pulse must drop ARM and READY");
      #2000 pd = 1'b0;
      ready_time = 0;
      expect_ready($time, $sformatf("PD pulse of 2 ns at phase %0d", phase));
    end
    shot(27 * LSB + LSB / 2, 3000, '0, 5'd27, 1'b0, "after short PD pulse");

    // RESULT
    cycles(5);
    $display("checks = %0d", checks);
    $display("reset_unknown = %0d", reset_unknown);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // A hung sequence must fail rather than run on.
  initial begin
    #50_000_000;
    $display("FAIL at %0t ps: watchdog", $time);
    $display("failures = %0d", failures + 1);
    $finish(0);
  end

endmodule
