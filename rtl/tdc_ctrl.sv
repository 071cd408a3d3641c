// Conversion control of the Ulltick fine TDC.
module tdc_ctrl #(
  parameter int WAKE_CYCLES    = 50,
  parameter int TIMEOUT_CYCLES = 4,
  parameter int DRAIN_CYCLES   = 2
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        launched,
  input  logic        hit,
  input  logic [31:0] taps,
  output logic        arm,
  output logic [4:0]  code,
  output logic        done,
  output logic        ready,
  output logic        ovf
);

  localparam int WAKE_WIDTH  = $clog2(WAKE_CYCLES + 1);
  localparam int TIMER_WIDTH = $clog2(TIMEOUT_CYCLES + DRAIN_CYCLES + 1);

  typedef enum logic [2:0] {
    IDLE,
    ARMED,
    CHECK,
    ENCODE,
    DRAIN
  } state_t;

  // POWER-DOWN SYNCHRONISER
  // PD and RST_N set the synchroniser asynchronously, so a PD pulse is seen even
  // while CLK is stopped or when it is shorter than one cycle. Every other flop
  // is held in reset by its output, which is released on a clock edge.
  logic       hold;
  logic [1:0] pd_sync;
  logic       asleep;

  assign hold = pd | ~rst_n;

  always_ff @(posedge clk or posedge hold) begin
    if (hold) pd_sync <= 2'b11;
    else      pd_sync <= {pd_sync[0], 1'b0};
  end

  assign asleep = pd_sync[1];

  // WAKE COUNT
  logic [WAKE_WIDTH-1:0] wake_count;
  logic                  wake_end;

  assign wake_end = !ready && wake_count == WAKE_WIDTH'(WAKE_CYCLES - 1);

  always_ff @(posedge clk or posedge asleep) begin
    if (asleep) begin
      wake_count <= '0;
      ready      <= 1'b0;
    end else if (!ready) begin
      wake_count <= wake_count + 1'b1;
      if (wake_end) ready <= 1'b1;
    end
  end

  // EDGE SYNCHRONISERS
  logic [1:0] launched_sync;
  logic [1:0] hit_sync;
  logic       launched_seen;
  logic       hit_seen;

  always_ff @(posedge clk or posedge asleep) begin
    if (asleep) begin
      launched_sync <= 2'b00;
      hit_sync      <= 2'b00;
    end else begin
      launched_sync <= {launched_sync[0], launched};
      hit_sync      <= {hit_sync[0], hit};
    end
  end

  assign launched_seen = launched_sync[1];
  assign hit_seen      = hit_sync[1];

  // THERMOMETER DECODE
  // The filter reads the line input below T0, which is high once launched, and
  // repeats T31 above it, because the end dummy stage follows T31.
  logic [31:0] held_taps;
  logic [31:0] below;
  logic [31:0] above;
  logic [31:0] filtered;
  logic [5:0]  ones;

  assign below    = {held_taps[30:0], 1'b1};
  assign above    = {held_taps[31], held_taps[31:1]};
  assign filtered = (below & held_taps) | (held_taps & above) | (below & above);

  always_comb begin
    ones = '0;
    for (int i = 0; i < 32; i++) ones = ones + 6'(filtered[i]);
  end

  // CONVERSION SEQUENCE
  state_t                 state;
  logic [TIMER_WIDTH-1:0] timer;

  always_ff @(posedge clk or posedge asleep) begin
    if (asleep) begin
      state     <= IDLE;
      timer     <= '0;
      arm       <= 1'b0;
      done      <= 1'b0;
      code      <= '0;
      ovf       <= 1'b0;
      held_taps <= '0;
    end else begin
      done <= 1'b0;

      case (state)
        IDLE: begin
          if (wake_end) begin
            arm   <= 1'b1;
            timer <= '0;
            state <= ARMED;
          end
        end

        ARMED: begin
          if (hit_seen && launched_seen) begin
            held_taps <= taps;
            state     <= ENCODE;
          end else if (hit_seen) begin
            state <= CHECK;
          end else if (launched_seen) begin
            if (timer == TIMER_WIDTH'(TIMEOUT_CYCLES)) begin
              code  <= 5'd31;
              ovf   <= 1'b1;
              done  <= 1'b1;
              arm   <= 1'b0;
              timer <= '0;
              state <= DRAIN;
            end else begin
              timer <= timer + 1'b1;
            end
          end
        end

        // A STOP with no START gives no result, but START may lag it by one
        // cycle through the synchronisers when the two edges are close.
        CHECK: begin
          if (launched_seen) begin
            held_taps <= taps;
            state     <= ENCODE;
          end else begin
            arm   <= 1'b0;
            timer <= '0;
            state <= DRAIN;
          end
        end

        ENCODE: begin
          code  <= (ones > 6'd31) ? 5'd31 : ones[4:0];
          ovf   <= filtered[31];
          done  <= 1'b1;
          arm   <= 1'b0;
          timer <= '0;
          state <= DRAIN;
        end

        DRAIN: begin
          if (timer == TIMER_WIDTH'(DRAIN_CYCLES - 1)) begin
            arm   <= 1'b1;
            timer <= '0;
            state <= ARMED;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
