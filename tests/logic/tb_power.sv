// ---------------------------------------------------------------------------
// tb_power.sv   controller activity record, locked TRACK or HOLD
// ---------------------------------------------------------------------------
`timescale 1ps/1fs
module tb_power;

  localparam real LOCK_LIMIT_NS = 10000.0;
  localparam int  SETTLE_CYCLES = 64;
  localparam int  RECORD_CYCLES = 1024;

  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_STATUS = 4'd1;
  localparam logic [3:0] ADDR_PERIOD = 4'd2;

  localparam logic [7:0] CTRL_EN   = 8'h01;
  localparam logic [7:0] CTRL_HOLD = 8'h03;
  localparam logic [2:0] S_TRACK   = 3'd3;
  localparam logic [2:0] S_HOLD    = 3'd4;

  // ------------------------------------------------------------------ stimulus
  real        period_ps = 1876.17;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] reg_addr = ADDR_CTRL;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic       kill_done = 1'b0;
  logic       force_ovf = 1'b0;

  logic [7:0] reg_rdata;
  logic       clk90, clk_q, lock, lol, pass;

  always begin
    #(period_ps / 2.0) clk = 1'b1;
    #(period_ps / 2.0) clk = 1'b0;
  end

  dll_loop loop (.*);

  // ------------------------------------------------------------------ conversion count
  // Arm rises inside the record, by kind: window (reference or master) or full.
  logic recording = 1'b0;
  int   window_conversions = 0;
  int   full_conversions = 0;
  int   code_writes = 0;
  longint window_counts = 0;
  longint full_counts = 0;
  int   window_results = 0;
  int   full_results = 0;

  always @(posedge loop.tdc_arm) if (recording) begin
    if (loop.tdc_win) window_conversions = window_conversions + 1;
    else              full_conversions   = full_conversions + 1;
  end

  always @(posedge loop.tdc_done) if (recording) begin
    if (loop.tdc_win) begin
      window_counts  = window_counts + loop.tdc_count;
      window_results = window_results + 1;
    end else begin
      full_counts  = full_counts + loop.tdc_count;
      full_results = full_results + 1;
    end
  end

  always @(posedge clk_q) if (recording && (loop.code_wr_m || loop.code_wr_s))
    code_writes = code_writes + 1;

  // ------------------------------------------------------------------ output signature
  // Every controller output, folded in at each clk_q fall from the reset
  // release on, so that the RTL and its gate netlist can be compared.
  logic [42:0]     outputs;
  longint unsigned signature = 0;
  int              signature_cycles = 0;

  assign outputs = {loop.tdc_arm, loop.tdc_sel, loop.tdc_win, loop.tdc_trim, loop.code_wr_m, loop.code_wr_s,
                    loop.coarse_m1, loop.fine_m1, loop.coarse_m2, loop.fine_m2, loop.coarse_s, loop.fine_s,
                    lock, lol, pass, loop.mst_hold, reg_rdata};

  always @(negedge clk_q) if (rst_n) begin
    signature        = {signature[58:0], signature[63:59]} ^ 64'(outputs);
    signature_cycles = signature_cycles + 1;
  end

  // ------------------------------------------------------------------ register port
  `include "reg_port.svh"

  // ------------------------------------------------------------------ run
  string   vcd_file;
  string   mode_name;
  bit      hold_mode;
  realtime begin_time, record_start;
  logic [7:0] status;
  bit      held;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "activity.vcd";
    hold_mode = $test$plusargs("hold");
    if (hold_mode) mode_name = "hold";
    else           mode_name = "track";

    repeat (4) @(posedge clk);
    #100 rst_n = 1'b1;
    write_reg(ADDR_PERIOD, 8'd188);
    write_reg(ADDR_CTRL, CTRL_EN);

    begin_time = $realtime;
    while (!lock && $realtime - begin_time < LOCK_LIMIT_NS * 1000.0) @(posedge clk_q);
    if (!lock) begin
      $display("POWER_FAIL no lock within %0.0f ns", LOCK_LIMIT_NS);
      $finish;
    end
    $display("LOCKED at %0.1f ns", $realtime / 1000.0);

    if (hold_mode) write_reg(ADDR_CTRL, CTRL_HOLD);
    repeat (SETTLE_CYCLES) @(posedge clk_q);
    read_reg(ADDR_STATUS, status);
    if (status[6:4] != (hold_mode ? S_HOLD : S_TRACK)) begin
      $display("POWER_FAIL state %0d before the record", status[6:4]);
      $finish;
    end

    // The record starts just after a clk_q rise, so it spans whole cycles.
    @(posedge clk_q) #1;
    $dumpfile(vcd_file);
    $dumpvars(0, loop.dut);
    record_start = $realtime;
    recording    = 1'b1;
    held         = 1'b1;
    repeat (RECORD_CYCLES) begin
      @(posedge clk_q) #1;
      if (hold_mode ? !loop.mst_hold : (!lock || lol)) held = 1'b0;
    end
    recording = 1'b0;
    $dumpoff;
    $display("ACTIVITY mode %s record_ns %0.3f clk_q_cycles %0d window_conversions %0d full_conversions %0d code_writes %0d held %0d",
             mode_name, ($realtime - record_start) / 1000.0, RECORD_CYCLES,
             window_conversions, full_conversions, code_writes, held);
    $display("COUNTS window_results %0d window_mean %0.2f full_results %0d full_mean %0.2f",
             window_results, window_results ? real'(window_counts) / window_results : 0.0,
             full_results, full_results ? real'(full_counts) / full_results : 0.0);
    $display("SIGNATURE cycles %0d value %h", signature_cycles, signature);
    $display("POWER_RUN_END");
    $finish;
  end

endmodule
