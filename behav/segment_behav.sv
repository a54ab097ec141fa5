// ---------------------------------------------------------------------------
// segment_behav.sv   behavioural delay segment with coarse and fine code
// ---------------------------------------------------------------------------
`timescale 1ps/1fs
module segment_behav #(
  parameter real MIN_PS    = 180.0,
  parameter real COARSE_PS = 90.0,
  parameter real FINE_PS   = 6.47
) (
  input  logic       in,
  input  logic [2:0] coarse,
  input  logic [3:0] fine,
  input  logic       we,
  input  logic       hold,
  output logic       out
);

  // A bench sets fine_ps to give the fine stage a chosen span, and
  // coarse_offset_ps to make the coarse steps differ along the line
  real        scale = 1.0;
  real        coarse_ps = COARSE_PS;
  real        fine_ps = FINE_PS;
  real        coarse_offset_ps [8];
  real        delay;

  initial foreach (coarse_offset_ps[i]) coarse_offset_ps[i] = 0.0;
  logic [2:0] coarse_q = 3'd0;
  logic [3:0] fine_q   = 4'd0;

  // Coarse code on the input falling edge, fine code on the output falling
  // edge. Both take effect from the next input edge.
  always @(negedge in)  if (we === 1'b1) coarse_q <= coarse;
  always @(negedge out) if (we === 1'b1) fine_q   <= fine;

  // hold deselects every entry, which parks the line as a low input does
  logic entry;

  assign entry = in && hold !== 1'b1;

  always @(entry) begin
    delay = scale * (MIN_PS + coarse_ps * coarse_q + coarse_offset_ps[coarse_q] + fine_ps * fine_q);
    out  <= #(delay) entry;
  end

endmodule
