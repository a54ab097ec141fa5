// ---------------------------------------------------------------------------
// tdc_behav.sv   behavioural lap-paired vernier TDC
// ---------------------------------------------------------------------------
`timescale 1ps/1fs
module tdc_behav #(
  parameter real STEP_MAX_PS = 13.0,
  parameter real TRIM_LSB_PS = 0.4,
  parameter real RING_PS     = 300.0,
  parameter real CORNER      = 1.0,
  parameter real WINDOW_PS   = 400.0
) (
  input  logic       clk_d,
  input  logic       clk_t,
  input  logic       clk_c,
  input  logic       mst,
  input  logic       lead,
  input  logic       arm,
  input  logic [1:0] sel,
  input  logic       win,
  input  logic [3:0] trim,
  output logic [9:0] count,
  output logic       ovf,
  output logic       done
);

  localparam int  FULL_SCALE = 1024;
  localparam real DONE_PS    = 100.0;

  typedef enum {IDLE, WAIT_STOP, CONVERT, FINISHED} phase_t;

  // A bench shortens ring_ps to get a converter that answers within one
  // clk_q cycle, as the loop bench's fitted converter does.
  real    scale = CORNER;
  real    ring_ps = RING_PS;
  real    window_ps = WINDOW_PS;
  phase_t phase = IDLE;
  logic   arm_rt = 1'b0;
  logic   window = 1'b0;
  int     conversion = 0;
  int     done_request = -1;
  int     overflow_request = -1;
  realtime start_time;
  real    step_ps;
  int     laps;
  logic   stop_src;
  logic   stop_late = 1'b0;
  logic   stop_edge;

  initial begin
    count = 10'd0;
    ovf   = 1'b0;
    done  = 1'b0;
  end

  // The fast ring's trim load raises the count as it rises
  function automatic real step_at(input logic [3:0] code);
    return scale * (STEP_MAX_PS - TRIM_LSB_PS * code);
  endfunction

  // stop source
  always_comb
    case (sel)
      2'b00:   stop_src = clk_c;
      2'b01:   stop_src = mst;
      2'b10:   stop_src = lead;
      default: stop_src = clk_t;
    endcase

  // The window delay D scales with the corner, as the front end's own
  // gates do.
  always @(stop_src) stop_late <= #(window_ps * scale) stop_src;

  assign stop_edge = window ? stop_late : stop_src;

  // arm retimed in the CLK domain, and its fall resets the converter
  always @(posedge clk_d) arm_rt <= arm === 1'b1;

  always @(negedge arm_rt) begin
    conversion = conversion + 1;
    phase      = IDLE;
    done       = 1'b0;
  end

  // A full conversion starts on the next clk_t fall, a window conversion on
  // the next clk_c fall.
  task automatic start;
    conversion       = conversion + 1;
    phase            = WAIT_STOP;
    start_time       = $realtime;
    step_ps          = step_at(trim);
    overflow_request <= #(FULL_SCALE * ring_ps * scale) conversion;
  endtask

  always @(negedge clk_t)
    if (arm_rt && phase == IDLE && win !== 1'b1) begin
      window = 1'b0;
      start;
    end

  always @(negedge clk_c)
    if (arm_rt && phase == IDLE && win === 1'b1) begin
      window = 1'b1;
      start;
    end

  // Stop on the first fall of the selected source, delayed by D in a window
  // conversion, after the start. A stop before the start is missed, and the
  // next one a period later ends the conversion. The slow ring started with
  // the start edge, so done follows N of its laps.
  always @(negedge stop_edge)
    if (phase == WAIT_STOP && $realtime > start_time) begin
      laps  = $rtoi($ceil(($realtime - start_time) / step_ps));
      phase = CONVERT;
      if (laps < FULL_SCALE) begin
        count         = 10'(laps);
        ovf           = 1'b0;
        done_request <= #(start_time + laps * ring_ps * scale + DONE_PS - $realtime) conversion;
      end
    end

  always @(done_request)
    if (done_request == conversion && phase == CONVERT) begin
      phase = FINISHED;
      done  = 1'b1;
    end

  // counter overflow, whether or not a stop came
  always @(overflow_request)
    if (overflow_request == conversion && (phase == WAIT_STOP || phase == CONVERT)) begin
      phase = FINISHED;
      count = 10'h3ff;
      ovf   = 1'b1;
      done  = 1'b1;
    end

endmodule
