`timescale 1ps / 1fs

module logic_tb;

  localparam int PERIOD         = 10_000;
  localparam int WAKE_CYCLES    = 50;
  localparam int TIMEOUT_CYCLES = 4;
  localparam int DRAIN_CYCLES   = 2;
  localparam int READY_LIMIT    = 530_000;
  localparam int STOP_TO_DONE   = 4;       // CLK edges, from the RTL's two synchroniser stages
  localparam int SHOTS          = 300;
  localparam real EDGE_MARGIN   = 1000.0;  // START and STOP keep this far from a rising CLK edge
  localparam real PULSE         = 2000.0;

  // MACRO PINS
  logic       pd = 1'b1;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       stop = 1'b0;
  logic [4:0] code;
  logic       done;
  logic       ready;
  logic       ovf;

  ulltick_model model (
    .pd(pd), .clk(clk), .rst_n(rst_n), .start(start), .stop(stop),
    .code(code), .done(done), .ready(ready), .ovf(ovf)
  );

  // CLOCK
  bit clock_on = 1'b1;
  int edges = 0;

  always begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
    else          clk = 1'b0;
  end

  always @(posedge clk) edges++;

  // BOOKKEEPING
  int         checks = 0;
  int         failures = 0;
  int         done_count = 0;
  int         done_edge;
  realtime    done_time;
  logic [4:0] done_code;
  logic       done_ovf;
  int         ready_edge;
  realtime    ready_time;
  int         ready_falls = 0;
  int         seed = 20_311;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.0f ps: %s", $realtime, what);
    end
  endtask

  always @(posedge done) begin
    done_count++;
    done_edge = edges;
    done_time = $realtime;
  end

  always @(posedge ready) begin
    ready_edge = edges;
    ready_time = $realtime;
  end

  always @(negedge ready) ready_falls++;

  // MONITORS
  // Sampled 1 ps after the falling edge, clear of the stimulus.
  bit monitors_on = 1'b0;
  int done_width = 0;

  always @(negedge clk) begin
    #1;
    if (done === 1'b1) begin
      done_code = code;
      done_ovf  = ovf;
    end
    if (monitors_on) begin
      if (^{code, done, ready, ovf} === 1'bx)
        check(1'b0, $sformatf("unknown output code %b done %b ready %b ovf %b",
                              code, done, ready, ovf));
      if (done && !ready) check(1'b0, "DONE high while READY is low");
      if (ready && pd) check(1'b0, "READY high while PD is high");
      done_width = done ? done_width + 1 : 0;
      if (done_width > 1) check(1'b0, "DONE high for more than one cycle");
    end
  end

  // IDEAL CONVERTER
  task automatic ideal(input real interval, output logic [4:0] expect_code, output bit expect_ovf);
    int steps;
    steps = $rtoi($floor(interval / model.lsb_ps));
    expect_code = (steps > 31) ? 5'd31 : 5'(steps);
    expect_ovf  = steps >= 32;
  endtask

  function automatic real uniform();
    return $unsigned($random(seed)) / 4294967296.0;
  endfunction

  function automatic bit clear_of_clock(input real phase);
    real offset;
    offset = phase - PERIOD * $floor(phase / PERIOD);
    return offset >= EDGE_MARGIN && offset <= PERIOD - EDGE_MARGIN;
  endfunction

  // START phase after a rising CLK edge that keeps both pin edges clear of the clock.
  function automatic real start_phase(input real interval);
    real phase;
    for (int tries = 0; tries < 1000; tries++) begin
      phase = EDGE_MARGIN + uniform() * (PERIOD - 2 * EDGE_MARGIN);
      if (clear_of_clock(phase + interval)) return phase;
    end
    $fatal(1, "no START phase for an interval of %0.3f ps", interval);
  endfunction

  // STIMULUS HELPERS
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic pulse_start(input real width);
    start = 1'b1;
    #(width) start = 1'b0;
  endtask

  task automatic pulse_stop();
    stop = 1'b1;
    #(PULSE) stop = 1'b0;
  endtask

  // One conversion from an armed state, checked against the ideal converter.
  task automatic shot(input real interval, input string name, input real start_width = 3000.0,
                      input int stop_count = 1, input real stop_spacing = 3000.0);
    logic [4:0] expect_code;
    bit         expect_ovf;
    int         pulses;
    int         falls;
    int         stop_edge;
    realtime    stop_time;

    ideal(interval, expect_code, expect_ovf);
    @(posedge clk);
    #(start_phase(interval));
    pulses = done_count;
    falls  = ready_falls;
    fork
      pulse_start(start_width);
      begin
        #(interval);
        stop_edge = edges;
        stop_time = $realtime;
        pulse_stop();
        for (int s = 1; s < stop_count; s++) begin
          #(stop_spacing - PULSE);
          pulse_stop();
        end
      end
    join
    cycles(8);

    check(done_count == pulses + 1,
          $sformatf("%s: %0d DONE pulses, expected 1", name, done_count - pulses));
    if (done_count == pulses + 1) begin
      check(done_code === expect_code && done_ovf === expect_ovf,
            $sformatf("%s: code %0d ovf %b, expected %0d ovf %b", name, done_code, done_ovf,
                      expect_code, expect_ovf));
      check(done_edge == stop_edge + STOP_TO_DONE,
            $sformatf("%s: DONE on CLK edge %0d after STOP, expected %0d", name,
                      done_edge - stop_edge, STOP_TO_DONE));
      check(done_time - stop_time <= 5 * PERIOD,
            $sformatf("%s: STOP to DONE %0.0f ps", name, done_time - stop_time));
    end
    check(ready_falls == falls && ready === 1'b1, $sformatf("%s: READY fell", name));
  endtask

  // Edges that must give no DONE, starting from the current time.
  task automatic quiet(input int n, input int pulses, input string name);
    cycles(n);
    check(done_count == pulses, $sformatf("%s: %0d unexpected DONE pulses", name,
                                          done_count - pulses));
  endtask

  // READY and ARM rise on the clock edge that ends the wake count, WAKE_CYCLES
  // after the two synchroniser edges that follow the release.
  task automatic expect_wake(input int released_edge, input realtime released_time,
                             input bit clock_ran, input string name);
    check(ready === 1'b0, $sformatf("%s: READY high at release", name));
    while (ready !== 1'b1 && edges < released_edge + WAKE_CYCLES + 10) @(posedge clk);
    #1;
    check(ready === 1'b1 && ready_edge == released_edge + WAKE_CYCLES + 2,
          $sformatf("%s: READY on CLK edge %0d after release, expected %0d", name,
                    ready_edge - released_edge, WAKE_CYCLES + 2));
    if (clock_ran)
      check(ready_time - released_time <= READY_LIMIT,
            $sformatf("%s: READY %0.0f ps after release", name, ready_time - released_time));
  endtask

  task automatic release_pd(input bit clock_ran, input string name);
    int      released_edge;
    realtime released_time;
    pd = 1'b0;
    released_edge = edges;
    released_time = $realtime;
    expect_wake(released_edge, released_time, clock_ran, name);
  endtask

  task automatic expect_asleep(input string name);
    #1;
    check(ready === 1'b0 && done === 1'b0 && code === 5'd0 && ovf === 1'b0,
          $sformatf("%s: ready %b done %b code %0d ovf %b, expected all low", name,
                    ready, done, code, ovf));
  endtask

  // TESTS
  initial begin
    int      pulses;
    int      falls;
    int      start_edge;
    int      released_edge;
    realtime released_time;
    real     interval;
    real     phase;
    real     remainder;
    real     pd_delays[6];

    pd_delays = '{-1000.0, 1000.0, 9000.0, 19_000.0, 29_000.0, 35_000.0};

    // Reset with PD high
    cycles(3);
    #3000 rst_n = 1'b1;
    monitors_on = 1'b1;
    cycles(2);
    expect_asleep("PD high after reset");

    // STOP while PD is high
    #3000;
    fork
      pulse_start(3000.0);
      #1500 pulse_stop();
    join
    quiet(10, 0, "edges while PD is high");

    // READY latency
    @(posedge clk);
    #3000 release_pd(1'b1, "first wake");

    // Every code once
    for (int k = 0; k <= 33; k++)
      shot((k + 0.5) * model.lsb_ps, $sformatf("code %0d", k));
    shot(15_000.0, "STOP 15 ns after START");

    // Short START pulse
    shot(20.5 * model.lsb_ps, "100 ps START pulse", 100.0);
    shot(7.5 * model.lsb_ps, "20 ps START pulse", 20.0);
    shot(31.5 * model.lsb_ps, "50 ps START pulse", 50.0);

    // Two STOPs in one conversion
    shot(6.5 * model.lsb_ps, "two STOP edges", 3000.0, 2, 3000.0);
    shot(13.5 * model.lsb_ps, "three STOP edges", 3000.0, 3, 2500.0);
    shot(0.5 * model.lsb_ps, "two STOP edges, the first at code 0", 3000.0, 2, 2500.0);

    // No STOP, so the timeout reports code 31 with OVF
    for (phase = 1500.0; phase < PERIOD; phase += 3000.0) begin
      @(posedge clk);
      #(phase);
      pulses = done_count;
      start_edge = edges;
      pulse_start(3000.0);
      cycles(12);
      check(done_count == pulses + 1 && done_code === 5'd31 && done_ovf === 1'b1,
            $sformatf("no STOP at phase %0.0f: %0d DONE, code %0d ovf %b", phase,
                      done_count - pulses, done_code, done_ovf));
      check(done_edge == start_edge + TIMEOUT_CYCLES + 3,
            $sformatf("no STOP at phase %0.0f: DONE on CLK edge %0d after START, expected %0d",
                      phase, done_edge - start_edge, TIMEOUT_CYCLES + 3));
      shot(5.5 * model.lsb_ps, "after a timeout");
    end

    // STOP without START gives nothing, then the control re-arms
    for (phase = 1500.0; phase < PERIOD; phase += 3500.0) begin
      @(posedge clk);
      #(phase);
      pulses = done_count;
      falls  = ready_falls;
      pulse_stop();
      quiet(10, pulses, $sformatf("STOP without START at phase %0.0f", phase));
      check(ready === 1'b1 && ready_falls == falls, "READY fell after a lone STOP");
      shot(9.5 * model.lsb_ps, "after a lone STOP");
    end

    // STOP during the drain, while ARM is low
    shot(3.5 * model.lsb_ps, "ahead of the drain");
    @(posedge clk);
    #2000;
    pulses = done_count;
    fork
      pulse_start(3000.0);
      #(10.5 * model.lsb_ps) pulse_stop();
    join
    @(posedge done);
    @(posedge clk);
    #2000;
    fork
      pulse_start(2000.0);
      #2000 pulse_stop();
    join
    quiet(10, pulses + 1, "edges during the drain");
    check(done_code === 5'd10, $sformatf("shot ahead of edges in the drain: code %0d", done_code));
    shot(7.5 * model.lsb_ps, "after edges during the drain");

    // START high when ARM rises after the drain: no launch, so no timeout, and
    // a STOP then takes the lone-STOP path with no DONE.
    @(posedge clk);
    #2000;
    pulses = done_count;
    falls  = ready_falls;
    fork
      pulse_start(3000.0);
      #(12.5 * model.lsb_ps) pulse_stop();
    join
    @(posedge done);
    #3000 start = 1'b1;
    quiet(12, pulses + 1, "START high across the re-arm");
    check(done_code === 5'd12, $sformatf("shot ahead of the re-arm: code %0d", done_code));
    #3000 pulse_stop();
    quiet(10, pulses + 1, "STOP with START high across the re-arm");
    start = 1'b0;
    check(ready === 1'b1 && ready_falls == falls, "READY fell with START high across the re-arm");
    shot(11.5 * model.lsb_ps, "after START high across the re-arm");

    // PD pulse shorter than one CLK cycle
    for (phase = 1000.0; phase < PERIOD; phase += 4000.0) begin
      @(posedge clk);
      #(phase) pd = 1'b1;
      expect_asleep($sformatf("PD pulse of 2 ns at phase %0.0f", phase));
      #1999 release_pd(1'b1, $sformatf("PD pulse of 2 ns at phase %0.0f", phase));
      shot(17.5 * model.lsb_ps, "after a short PD pulse");
    end
    @(posedge clk);
    #4000 pd = 1'b1;
    expect_asleep("PD pulse of 300 ps");
    #299 release_pd(1'b1, "PD pulse of 300 ps");
    shot(26.5 * model.lsb_ps, "after a PD pulse of 300 ps");

    // START high when ARM rises at the end of the wake, and edges during the wake
    @(posedge clk);
    #3000 pd = 1'b1;
    #3000 pd = 1'b0;
    released_edge = edges;
    released_time = $realtime;
    pulses = done_count;
    cycles(20);
    #3000;
    fork
      pulse_start(3000.0);
      #1500 pulse_stop();
    join
    cycles(10);
    #3000 start = 1'b1;
    expect_wake(released_edge, released_time, 1'b1, "START high at the end of the wake");
    quiet(12, pulses, "START high when ARM rises");
    #3000 pulse_stop();
    quiet(10, pulses, "STOP with START high when ARM rises");
    start = 1'b0;
    shot(19.5 * model.lsb_ps, "after START high when ARM rises");

    // PD during a conversion, from launch to the encode cycle
    foreach (pd_delays[k]) begin
      @(posedge clk);
      #2000;
      pulses = done_count;
      fork
        pulse_start(3000.0);
        #2000 pulse_stop();
        #(2000.0 + pd_delays[k]) pd = 1'b1;
      join
      #1;
      check(ready === 1'b0, "PD must drop READY at once");
      #30_000;
      quiet(2, pulses, $sformatf("PD %0.0f ps after STOP", pd_delays[k]));
      #3000 release_pd(1'b1, $sformatf("wake after PD %0.0f ps after STOP", pd_delays[k]));
      shot(8.5 * model.lsb_ps, "after PD during a conversion");
    end

    // PD during a timeout
    @(posedge clk);
    #2000;
    pulses = done_count;
    pulse_start(3000.0);
    #42_000 pd = 1'b1;
    expect_asleep("PD during a timeout");
    #30_000;
    quiet(2, pulses, "PD during a timeout");
    #3000 release_pd(1'b1, "wake after PD during a timeout");
    shot(2.5 * model.lsb_ps, "after PD during a timeout");

    // Reset with PD low
    @(posedge clk);
    #3000 rst_n = 1'b0;
    expect_asleep("reset with PD low");
    cycles(2);
    #4000 rst_n = 1'b1;
    expect_wake(edges, $realtime, 1'b1, "release of reset with PD low");
    shot(21.5 * model.lsb_ps, "after reset with PD low");
    @(posedge clk);
    #6000 rst_n = 1'b0;
    expect_asleep("reset pulse of 2 ns");
    #1999 rst_n = 1'b1;
    expect_wake(edges, $realtime, 1'b1, "release of a 2 ns reset pulse");
    shot(22.5 * model.lsb_ps, "after a 2 ns reset pulse");

    // PD with CLK stopped, the clock gated before or after PD rises
    for (int order = 0; order < 2; order++) begin
      @(negedge clk);
      #1000;
      if (order == 0) clock_on = 1'b0;
      #1000 pd = 1'b1;
      expect_asleep($sformatf("PD with CLK stopped, order %0d", order));
      #2000 clock_on = 1'b0;
      #50_000 pd = 1'b0;
      released_edge = edges;
      #50_000;
      check(ready === 1'b0, "READY rose while CLK was stopped");
      clock_on = 1'b1;
      expect_wake(released_edge, $realtime, 1'b0, $sformatf("PD with CLK stopped, order %0d", order));
      shot(25.5 * model.lsb_ps, "after PD with CLK stopped");
    end

    // Random intervals from 0 to 34 LSB, clear of every code transition
    for (int n = 0; n < SHOTS; n++) begin
      do begin
        interval  = uniform() * 34.0 * model.lsb_ps;
        remainder = interval - model.lsb_ps * $floor(interval / model.lsb_ps);
      end while (remainder < 2.0 || model.lsb_ps - remainder < 2.0);
      shot(interval, $sformatf("random shot %0d of %0.3f ps", n, interval));
    end

    // RESULT
    cycles(5);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // A hung sequence must fail rather than run on.
  initial begin
    #100_000_000;
    $display("FAIL at %0.0f ps: watchdog", $realtime);
    $display("failures = %0d", failures + 1);
    $finish(0);
  end

endmodule
