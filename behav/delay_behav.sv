// ---------------------------------------------------------------------------
// delay_behav.sv   behavioural fixed delay, optionally inverting
// ---------------------------------------------------------------------------
`timescale 1ps/1fs
module delay_behav #(
  parameter real DELAY_PS = 100.0,
  parameter bit  INVERT   = 1'b0
) (
  input  logic in,
  output logic out
);

  real scale = 1.0;

  always @(in) out <= #(DELAY_PS * scale) in ^ INVERT;

endmodule
