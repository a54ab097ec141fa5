// ---------------------------------------------------------------------------
// dll_loop.sv   DLL loop of behavioural blocks around the controller
// ---------------------------------------------------------------------------
`timescale 1ps/1fs
module dll_loop (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic       kill_done,
  input  logic       force_ovf,
  output logic       clk90,
  output logic       clk_q,
  output logic       lock,
  output logic       lol,
  output logic       pass
);

  // ------------------------------------------------------------------ fixed path
  localparam real SLAVE_PS  = 70.0;
  localparam real MASTER_PS = 60.0;
  localparam real DRIVER_PS = 40.0;

  logic slv, clk_t, clk_c, clk_d;
  logic slave_out, lead, lead_rep, master_two, mst;

  // ------------------------------------------------------------------ controller ports
  logic       tdc_done, tdc_ovf, done_to_ctrl, ovf_to_ctrl;
  logic [9:0] tdc_count, converter_count;
  logic       tdc_arm;
  logic [1:0] tdc_sel;
  logic       tdc_win;
  logic [3:0] tdc_trim;
  logic       code_wr_m, code_wr_s;
  logic [2:0] coarse_m1, coarse_m2, coarse_s, coarse_m1_rt, coarse_m2_rt, coarse_s_rt;
  logic [3:0] fine_m1, fine_m2, fine_s, fine_m1_rt, fine_m2_rt, fine_s_rt;
  logic       we_m, we_s;
  logic       mst_hold;

  // Bench faults between the TDC and the controller. The count offset stands
  // for the converter's own offset, which the behavioural converter lacks.
  // The reference offset moves window reference counts alone, as a reference
  // that reads one count off does.
  int count_offset = 0;
  int reference_offset = 0;

  assign done_to_ctrl = tdc_done & ~kill_done;
  assign ovf_to_ctrl  = tdc_ovf | force_ovf;
  assign tdc_count    = 10'(converter_count + count_offset
                            + (tdc_sel == 2'b00 && tdc_win ? reference_offset : 0));

  clk_rx_behav #(.SLAVE_PS(SLAVE_PS), .MASTER_PS(MASTER_PS), .DIVIDE_PS(MASTER_PS)) rx (
    .clk (clk), .slv (slv), .clk_t (clk_t), .clk_c (clk_c), .clk_d (clk_d));

  div4_behav divider (.clk_d (clk_d), .clk_q (clk_q));

  dll_ctrl dut (
    .clk_q     (clk_q),
    .rst_n     (rst_n),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (reg_rdata),
    .tdc_done  (done_to_ctrl),
    .tdc_count (tdc_count),
    .tdc_ovf   (ovf_to_ctrl),
    .tdc_arm   (tdc_arm),
    .tdc_sel   (tdc_sel),
    .tdc_win   (tdc_win),
    .tdc_trim  (tdc_trim),
    .code_wr_m (code_wr_m),
    .code_wr_s (code_wr_s),
    .coarse_m1 (coarse_m1),
    .fine_m1   (fine_m1),
    .coarse_m2 (coarse_m2),
    .fine_m2   (fine_m2),
    .coarse_s  (coarse_s),
    .fine_s    (fine_s),
    .lock      (lock),
    .lol       (lol),
    .pass      (pass),
    .mst_hold  (mst_hold)
  );

  code_rt_behav code_rt (
    .clk_d        (clk_d),
    .code_wr_m    (code_wr_m),
    .code_wr_s    (code_wr_s),
    .coarse_m1_in (coarse_m1),
    .fine_m1_in   (fine_m1),
    .coarse_m2_in (coarse_m2),
    .fine_m2_in   (fine_m2),
    .coarse_s_in  (coarse_s),
    .fine_s_in    (fine_s),
    .we_m         (we_m),
    .we_s         (we_s),
    .coarse_m1    (coarse_m1_rt),
    .fine_m1      (fine_m1_rt),
    .coarse_m2    (coarse_m2_rt),
    .fine_m2      (fine_m2_rt),
    .coarse_s     (coarse_s_rt),
    .fine_s       (fine_s_rt)
  );

  // ------------------------------------------------------------------ slave path
  segment_behav slave (
    .in (slv), .coarse (coarse_s_rt), .fine (fine_s_rt), .we (we_s), .hold (1'b0), .out (slave_out));

  delay_behav #(.DELAY_PS(DRIVER_PS), .INVERT(1'b1)) out_drv (.in (slave_out), .out (clk90));

  // ------------------------------------------------------------------ master line
  segment_behav master_first (
    .in (clk_t), .coarse (coarse_m1_rt), .fine (fine_m1_rt), .we (we_m), .hold (mst_hold), .out (lead));

  delay_behav #(.DELAY_PS(SLAVE_PS + DRIVER_PS)) rep_first (.in (lead), .out (lead_rep));

  segment_behav master_second (
    .in (lead_rep), .coarse (coarse_m2_rt), .fine (fine_m2_rt), .we (we_m), .hold (mst_hold), .out (master_two));

  delay_behav #(.DELAY_PS(SLAVE_PS + DRIVER_PS)) rep_second (.in (master_two), .out (mst));

  // ------------------------------------------------------------------ detector
  tdc_behav tdc (
    .clk_d (clk_d),
    .clk_t (clk_t),
    .clk_c (clk_c),
    .mst   (mst),
    .lead  (lead),
    .arm   (tdc_arm),
    .sel   (tdc_sel),
    .win   (tdc_win),
    .trim  (tdc_trim),
    .count (converter_count),
    .ovf   (tdc_ovf),
    .done  (tdc_done)
  );

endmodule
