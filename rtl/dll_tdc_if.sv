// ---------------------------------------------------------------------------
// dll_tdc_if.sv   TDC arming, done synchroniser and time-out
// ---------------------------------------------------------------------------
`timescale 1ps/1ps
module dll_tdc_if #(
  parameter int TIMEOUT = 15
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tdc_done,
  input  logic       tdc_ovf,
  input  logic       start,
  input  logic [1:0] sel,
  input  logic       win,
  input  logic       abort,
  output logic       tdc_arm,
  output logic [1:0] tdc_sel,
  output logic       tdc_win,
  output logic       ready,
  output logic       conv_done,
  output logic       conv_fail
);

  logic       done_meta, done_sync, done_last;
  logic [3:0] timer;
  logic       done_rise, timeout;

  // done synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {done_last, done_sync, done_meta} <= 3'b000;
    else        {done_last, done_sync, done_meta} <= {done_sync, done_meta, tdc_done};

  // Only a rising edge ends a conversion. The done of the previous conversion
  // is still high in the synchroniser when the next arm goes out.
  assign done_rise = done_sync && !done_last;
  assign timeout   = timer == 4'(TIMEOUT);
  assign conv_done = tdc_arm && done_rise && !tdc_ovf;
  assign conv_fail = tdc_arm && (done_rise ? tdc_ovf : timeout);

  // The stop select and the window bit follow the request while the converter
  // is idle, and arm rises only once they already match it, so both are
  // settled a clk_q cycle ahead of arm whenever they change.
  assign ready = !tdc_arm && tdc_sel == sel && tdc_win == win;

  // select, arm and time-out
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tdc_sel <= 2'b00;
      tdc_win <= 1'b0;
    end else if (!tdc_arm) begin
      tdc_sel <= sel;
      tdc_win <= win;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tdc_arm <= 1'b0;
      timer   <= 4'd0;
    end else if (abort || conv_done || conv_fail) begin
      tdc_arm <= 1'b0;
    end else if (start && ready) begin
      tdc_arm <= 1'b1;
      timer   <= 4'd0;
    end else if (tdc_arm) begin
      timer   <= timer + 4'd1;
    end

endmodule
