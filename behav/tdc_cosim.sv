// ---------------------------------------------------------------------------
// tdc_cosim.sv   behavioural TDC with vector ports for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ps/1fs
module tdc_cosim (
  input  logic [12:0] din,
  output logic [11:0] dout
);

  logic       clk_d, clk_t, clk_c, mst, lead, arm;
  logic [1:0] sel;
  logic       win;
  logic [3:0] trim;
  logic [9:0] count;
  logic       ovf, done;

  assign {clk_d, clk_t, clk_c, mst, lead, arm, sel, win, trim} = din;
  assign dout = {count, ovf, done};

  tdc_behav converter (.clk_d, .clk_t, .clk_c, .mst, .lead, .arm, .sel, .win, .trim, .count, .ovf, .done);

endmodule
