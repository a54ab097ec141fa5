// ---------------------------------------------------------------------------
// clk_rx_behav.sv   behavioural clock receiver with its four branches
// ---------------------------------------------------------------------------
`timescale 1ps/1fs
module clk_rx_behav #(
  parameter real SLAVE_PS  = 70.0,
  parameter real MASTER_PS = 60.0,
  parameter real DIVIDE_PS = 60.0
) (
  input  logic clk,
  output logic slv,
  output logic clk_t,
  output logic clk_c,
  output logic clk_d
);

  real scale = 1.0;

  // slv, clk_t and clk_d fall when CLK rises, clk_c follows CLK
  always @(clk) begin
    slv   <= #(SLAVE_PS  * scale) ~clk;
    clk_t <= #(MASTER_PS * scale) ~clk;
    clk_c <= #(MASTER_PS * scale)  clk;
    clk_d <= #(DIVIDE_PS * scale) ~clk;
  end

endmodule
