// ---------------------------------------------------------------------------
// dll_ctrl.sv   DLL controller top level
// ---------------------------------------------------------------------------
`timescale 1ps/1ps
module dll_ctrl (
  input  logic       clk_q,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic       tdc_done,
  input  logic [9:0] tdc_count,
  input  logic       tdc_ovf,
  output logic       tdc_arm,
  output logic [1:0] tdc_sel,
  output logic       tdc_win,
  output logic [3:0] tdc_trim,
  output logic       code_wr_m,
  output logic       code_wr_s,
  output logic [2:0] coarse_m1,
  output logic [3:0] fine_m1,
  output logic [2:0] coarse_m2,
  output logic [3:0] fine_m2,
  output logic [2:0] coarse_s,
  output logic [3:0] fine_s,
  output logic       lock,
  output logic       lol,
  output logic       pass,
  output logic       mst_hold
);

  logic       rst_sync_n;
  logic       enable, hold, selftest_write, warm_start, period_write, status_read;
  logic       master_write, slave_write, trim_write, n_ref_low_write, n_ref_high_write, step_write;
  logic       span_write, offset_write;
  logic [7:0] period;
  logic       conv_start, conv_abort, conv_ready, conv_done, conv_fail;
  logic [1:0] conv_sel;
  logic       conv_win;
  logic       cal_fail, selftest_busy;
  logic [2:0] state;
  logic [9:0] n_ref;
  logic [7:0] coarse_counts, offset, last_error;
  logic [3:0] span;
  logic [7:0] status;

  assign status = {1'b0, state, pass, cal_fail, lol, lock};

  dll_reset_sync reset_sync (
    .clk        (clk_q),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  dll_regs regs (
    .clk              (clk_q),
    .rst_n            (rst_sync_n),
    .reg_addr         (reg_addr),
    .reg_wdata        (reg_wdata),
    .reg_we           (reg_we),
    .reg_rdata        (reg_rdata),
    .status           (status),
    .master_code      ({coarse_m2, fine_m2}),
    .slave_code       ({coarse_s, fine_s}),
    .trim             (tdc_trim),
    .n_ref            (n_ref),
    .error            (last_error),
    .coarse_counts    (coarse_counts),
    .span             (span),
    .offset           (offset),
    .selftest_busy    (selftest_busy),
    .enable           (enable),
    .hold             (hold),
    .selftest_write   (selftest_write),
    .warm_start       (warm_start),
    .period           (period),
    .period_write     (period_write),
    .status_read      (status_read),
    .master_write     (master_write),
    .slave_write      (slave_write),
    .trim_write       (trim_write),
    .n_ref_low_write  (n_ref_low_write),
    .n_ref_high_write (n_ref_high_write),
    .step_write       (step_write),
    .span_write       (span_write),
    .offset_write     (offset_write)
  );

  dll_tdc_if tdc_if (
    .clk       (clk_q),
    .rst_n     (rst_sync_n),
    .tdc_done  (tdc_done),
    .tdc_ovf   (tdc_ovf),
    .start     (conv_start),
    .sel       (conv_sel),
    .win       (conv_win),
    .abort     (conv_abort),
    .tdc_arm   (tdc_arm),
    .tdc_sel   (tdc_sel),
    .tdc_win   (tdc_win),
    .ready     (conv_ready),
    .conv_done (conv_done),
    .conv_fail (conv_fail)
  );

  dll_seq seq (
    .clk              (clk_q),
    .rst_n            (rst_sync_n),
    .enable           (enable),
    .hold             (hold),
    .selftest_write   (selftest_write),
    .warm_start       (warm_start),
    .period           (period),
    .period_write     (period_write),
    .status_read      (status_read),
    .preset_data      (reg_wdata),
    .master_write     (master_write),
    .slave_write      (slave_write),
    .trim_write       (trim_write),
    .n_ref_low_write  (n_ref_low_write),
    .n_ref_high_write (n_ref_high_write),
    .step_write       (step_write),
    .span_write       (span_write),
    .offset_write     (offset_write),
    .conv_ready       (conv_ready),
    .conv_done        (conv_done),
    .conv_fail        (conv_fail),
    .window_conv      (tdc_win),
    .count            (tdc_count),
    .conv_start       (conv_start),
    .conv_sel         (conv_sel),
    .conv_win         (conv_win),
    .conv_abort       (conv_abort),
    .trim             (tdc_trim),
    .code_wr_m        (code_wr_m),
    .coarse_m1        (coarse_m1),
    .fine_m1          (fine_m1),
    .coarse_m2        (coarse_m2),
    .fine_m2          (fine_m2),
    .code_wr_s        (code_wr_s),
    .coarse_s         (coarse_s),
    .fine_s           (fine_s),
    .lock             (lock),
    .lol              (lol),
    .cal_fail         (cal_fail),
    .pass             (pass),
    .selftest_busy    (selftest_busy),
    .mst_hold         (mst_hold),
    .state            (state),
    .n_ref            (n_ref),
    .coarse_counts    (coarse_counts),
    .span             (span),
    .offset           (offset),
    .last_error       (last_error)
  );

endmodule
