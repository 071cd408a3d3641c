// Real-number model of the Ulltick fine TDC around its conversion control.
`timescale 1ps / 1fs

module ulltick_model (
  input  logic       pd,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       stop,
  output logic [4:0] code,
  output logic       done,
  output logic       ready,
  output logic       ovf
);

  localparam int TAPS = 32;

  // PARAMETERS
  // Times in seconds, currents in amperes. The defaults are the ideal converter of
  // 250 ps. The model bench replaces them with one corner's block-run figures
  // through +ulltick_params=FILE, whose lines read "name index value".
  real itotal_settled = 30e-6;     // summed bias current once settled
  real wake_time      = 200e-9;    // PD release until ITOTAL is within 1 %
  real launch_delay   = 150e-12;   // START pin to LAUNCHED
  real hit_delay      = 150e-12;   // STOP pin to HIT
  real entry_delay    = 0.0;       // START pin to the line input
  real stage_delay [TAPS];         // line input to tap 0, then tap to tap
  real clock_delay [TAPS];         // STOP pin to each capture flop's clock
  real aperture       = 0.0;       // D must cross this long before CLK to read 1

  real lsb_ps;                     // mean tap-to-tap delay
  real tree_delay;                 // latest capture clock
  real itotal;

  initial begin
    string path;
    for (int k = 0; k < TAPS; k++) begin
      stage_delay[k] = 250e-12;
      clock_delay[k] = 0.0;
    end
    if ($value$plusargs("ulltick_params=%s", path)) read_parameters(path);
    lsb_ps = 0.0;
    for (int k = 1; k < TAPS; k++) lsb_ps += stage_delay[k] * 1e12 / (TAPS - 1);
    tree_delay = 0.0;
    for (int k = 0; k < TAPS; k++) if (clock_delay[k] > tree_delay) tree_delay = clock_delay[k];
  end

  task automatic read_parameters(input string path);
    int           file;
    int           index;
    int           count;
    real          value;
    logic [255:0] name;             // Icarus reads %s into a vector, not a string
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ulltick_model: cannot open %s", path);
    count = 0;
    while (!$feof(file)) begin
      if ($fscanf(file, "%s %d %g\n", name, index, value) != 3) begin
        if ($feof(file)) break;
        $fatal(1, "ulltick_model: unreadable line in %s", path);
      end
      count++;
      case (name)
        "itotal_settled": itotal_settled = value;
        "wake_time":      wake_time = value;
        "launch_delay":   launch_delay = value;
        "hit_delay":      hit_delay = value;
        "entry_delay":    entry_delay = value;
        "aperture":       aperture = value;
        "stage_delay":    if (index >= 0 && index < TAPS) stage_delay[index] = value;
                          else $fatal(1, "ulltick_model: stage_delay index %0d", index);
        "clock_delay":    if (index >= 0 && index < TAPS) clock_delay[index] = value;
                          else $fatal(1, "ulltick_model: clock_delay index %0d", index);
        default:          $fatal(1, "ulltick_model: unknown parameter %0s", name);
      endcase
    end
    $fclose(file);
    if (count != 2 * TAPS + 6) $fatal(1, "ulltick_model: %0d parameters in %s, not %0d", count, path, 2 * TAPS + 6);
  endtask

  // BIAS
  // ITOTAL rises as 1 - exp(-t / tau) from PD release, with tau such that it is
  // within 1 % of its settled value at the block run's wake time.
  realtime released_at;

  initial released_at = 0.0;
  always @(negedge pd) released_at = $realtime;

  function automatic real bias_at(input realtime now);
    real tau;
    if (pd !== 1'b0) return 0.0;
    tau = wake_time / $ln(100.0);
    return itotal_settled * (1.0 - $exp(-(now - released_at) * 1e-12 / tau));
  endfunction

  // A stage runs at C dV / I, so its delay scales as I_settled / I.
  function automatic real slowdown(input realtime now);
    return itotal_settled / (bias_at(now) > 1e-3 * itotal_settled ? bias_at(now) : 1e-3 * itotal_settled);
  endfunction

  always @(pd or posedge clk or posedge start) itotal = bias_at($realtime);

  // CONVERSION CONTROL
  logic        arm;
  logic        launched;
  logic        hit;
  logic [31:0] taps;

  tdc_ctrl control (
    .clk(clk),
    .rst_n(rst_n),
    .pd(pd),
    .launched(launched),
    .hit(hit),
    .taps(taps),
    .arm(arm),
    .code(code),
    .done(done),
    .ready(ready),
    .ovf(ovf)
  );

  // LAUNCH AND STOP FLOPS
  // Both are dfrtp_1 with D = ARM and RESET_B = ARM, so only an edge while armed
  // counts, and ARM falling clears them and the line.
  logic launch_state;
  logic stop_state;

  always @(posedge start or negedge arm)
    if (arm !== 1'b1) launch_state <= 1'b0;
    else              launch_state <= 1'b1;

  always @(posedge stop or negedge arm)
    if (arm !== 1'b1) stop_state <= 1'b0;
    else              stop_state <= 1'b1;

  always @(launch_state) launched <= #(launch_delay * 1e12) launch_state;
  always @(stop_state)   hit <= #(hit_delay * 1e12) stop_state;

  // DELAY LINE
  // Tap k rises at t_launch + (entry + sum of stage delays up to k) * I_settled / I,
  // with I the bias current at the START edge, and falls the same way after ARM.
  realtime launch_edge;
  realtime clear_edge;
  real     launch_scale;
  real     clear_scale;

  initial begin
    launch_edge = -1.0;
    clear_edge  = -1.0;
  end

  always @(posedge launch_state) begin
    launch_edge  = $realtime;
    clear_edge   = -1.0;
    launch_scale = slowdown($realtime);
  end

  always @(negedge launch_state) begin
    clear_edge  = $realtime;
    clear_scale = slowdown($realtime);
  end

  function automatic real tap_arrival(input int k);
    real sum;
    sum = entry_delay;
    for (int j = 0; j <= k; j++) sum += stage_delay[j];
    return sum * 1e12;
  endfunction

  function automatic logic tap_at(input int k, input realtime now);
    logic risen;
    logic cleared;
    risen   = launch_edge >= 0.0 && now - launch_edge >= tap_arrival(k) * launch_scale;
    cleared = clear_edge >= launch_edge && clear_edge >= 0.0 && now - clear_edge >= tap_arrival(k) * clear_scale;
    return risen && !cleared;
  endfunction

  // STOP TREE AND CAPTURE FLOPS
  // Every capture flop samples its tap one aperture ahead of its own clock, and
  // the taps are read by the control only after HIT, so all 32 are settled at
  // the last clock of the tree.
  initial taps = '0;

  always @(posedge stop_state) begin
    realtime stop_edge;
    stop_edge = $realtime;
    #(tree_delay * 1e12);
    for (int k = 0; k < TAPS; k++)
      taps[k] <= tap_at(k, stop_edge + (clock_delay[k] - aperture) * 1e12);
  end

endmodule
