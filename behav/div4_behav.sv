// ---------------------------------------------------------------------------
// div4_behav.sv   behavioural divide-by-four of clk_d
// ---------------------------------------------------------------------------
`timescale 1ps/1fs
module div4_behav #(
  parameter real DELAY_PS = 150.0
) (
  input  logic clk_d,
  output logic clk_q
);

  logic [1:0] phase = 2'd0;

  initial clk_q = 1'b0;

  always @(posedge clk_d) begin
    phase <= phase + 2'd1;
    if (phase[0]) clk_q <= #(DELAY_PS) ~phase[1];
  end

endmodule
