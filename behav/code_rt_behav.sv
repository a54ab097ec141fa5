// ---------------------------------------------------------------------------
// code_rt_behav.sv   behavioural code retiming register on clk_d
// ---------------------------------------------------------------------------
`timescale 1ps/1fs
module code_rt_behav #(
  parameter real DELAY_PS = 300.0
) (
  input  logic       clk_d,
  input  logic       code_wr_m,
  input  logic       code_wr_s,
  input  logic [2:0] coarse_m1_in,
  input  logic [3:0] fine_m1_in,
  input  logic [2:0] coarse_m2_in,
  input  logic [3:0] fine_m2_in,
  input  logic [2:0] coarse_s_in,
  input  logic [3:0] fine_s_in,
  output logic       we_m,
  output logic       we_s,
  output logic [2:0] coarse_m1,
  output logic [3:0] fine_m1,
  output logic [2:0] coarse_m2,
  output logic [3:0] fine_m2,
  output logic [2:0] coarse_s,
  output logic [3:0] fine_s
);

  initial begin
    {we_m, we_s}         = 2'b00;
    {coarse_m1, fine_m1} = 7'd0;
    {coarse_m2, fine_m2} = 7'd0;
    {coarse_s, fine_s}   = 7'd0;
  end

  // The bus moves only on a cycle that carries a write, as behind the clock gate
  always @(posedge clk_d) begin
    we_m <= #(DELAY_PS) code_wr_m === 1'b1;
    we_s <= #(DELAY_PS) code_wr_s === 1'b1;
    if (code_wr_m === 1'b1) begin
      {coarse_m1, fine_m1} <= #(DELAY_PS) {coarse_m1_in, fine_m1_in};
      {coarse_m2, fine_m2} <= #(DELAY_PS) {coarse_m2_in, fine_m2_in};
    end
    if (code_wr_s === 1'b1) {coarse_s, fine_s} <= #(DELAY_PS) {coarse_s_in, fine_s_in};
  end

endmodule
