// ---------------------------------------------------------------------------
// dll_regs.sv   register block of the DLL controller
// ---------------------------------------------------------------------------
`timescale 1ps/1ps
module dll_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic [7:0] status,
  input  logic [6:0] master_code,
  input  logic [6:0] slave_code,
  input  logic [3:0] trim,
  input  logic [9:0] n_ref,
  input  logic [7:0] error,
  input  logic [7:0] coarse_counts,
  input  logic [3:0] span,
  input  logic [7:0] offset,
  input  logic       selftest_busy,
  output logic       enable,
  output logic       hold,
  output logic       selftest_write,
  output logic       warm_start,
  output logic [7:0] period,
  output logic       period_write,
  output logic       status_read,
  output logic       master_write,
  output logic       slave_write,
  output logic       trim_write,
  output logic       n_ref_low_write,
  output logic       n_ref_high_write,
  output logic       step_write,
  output logic       span_write,
  output logic       offset_write
);

  // Register map
  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_STATUS = 4'd1;
  localparam logic [3:0] ADDR_PERIOD = 4'd2;
  localparam logic [3:0] ADDR_CODE_M = 4'd3;
  localparam logic [3:0] ADDR_CODE_S = 4'd4;
  localparam logic [3:0] ADDR_TRIM   = 4'd5;
  localparam logic [3:0] ADDR_NREF_L = 4'd6;
  localparam logic [3:0] ADDR_NREF_H = 4'd7;
  localparam logic [3:0] ADDR_ERROR  = 4'd8;
  localparam logic [3:0] ADDR_STEP   = 4'd9;
  localparam logic [3:0] ADDR_SPAN   = 4'd10;
  localparam logic [3:0] ADDR_OFFSET = 4'd11;

  localparam int CTRL_EN       = 0;
  localparam int CTRL_HOLD     = 1;
  localparam int CTRL_SELFTEST = 2;
  localparam int CTRL_WARM     = 3;

  localparam logic [7:0] PERIOD_RESET = 8'd250;

  logic warm;

  // Write strobes
  assign period_write     = reg_we && reg_addr == ADDR_PERIOD;
  assign master_write     = reg_we && reg_addr == ADDR_CODE_M;
  assign slave_write      = reg_we && reg_addr == ADDR_CODE_S;
  assign trim_write       = reg_we && reg_addr == ADDR_TRIM;
  assign n_ref_low_write  = reg_we && reg_addr == ADDR_NREF_L;
  assign n_ref_high_write = reg_we && reg_addr == ADDR_NREF_H;
  assign step_write       = reg_we && reg_addr == ADDR_STEP;
  assign span_write       = reg_we && reg_addr == ADDR_SPAN;
  assign offset_write     = reg_we && reg_addr == ADDR_OFFSET;

  // The write that raises EN with WARM starts the warm start itself, which
  // saves the cycle that the registered EN would cost.
  assign warm_start = reg_we && reg_addr == ADDR_CTRL && !enable
                      && reg_wdata[CTRL_EN] && reg_wdata[CTRL_WARM];

  // SELFTEST is a strobe and is never stored. It reads back as 1 while the
  // test runs.
  assign selftest_write = reg_we && reg_addr == ADDR_CTRL
                          && reg_wdata[CTRL_EN] && reg_wdata[CTRL_SELFTEST];

  // A read is a cycle with the status address and no write, so the host
  // parks the address elsewhere when it is not reading.
  assign status_read = !reg_we && reg_addr == ADDR_STATUS;

  // Register clocks
  // The control, period and read data registers take their clock only on a
  // cycle that changes them, so they hold without a clock between writes.
  logic ctrl_write, read_change;
  logic ctrl_clk, period_clk, read_clk;
  logic [7:0] read_next, n_ref_low, n_ref_high;

  assign ctrl_write  = reg_we && reg_addr == ADDR_CTRL;
  assign read_change = read_next != reg_rdata;

  dll_clock_gate ctrl_gate   (.clk(clk), .enable(ctrl_write),   .gated_clk(ctrl_clk));
  dll_clock_gate period_gate (.clk(clk), .enable(period_write), .gated_clk(period_clk));
  dll_clock_gate read_gate   (.clk(clk), .enable(read_change),  .gated_clk(read_clk));

  // Control and period
  always_ff @(posedge ctrl_clk or negedge rst_n)
    if (!rst_n) {warm, hold, enable} <= 3'b000;
    else        {warm, hold, enable} <= {reg_wdata[CTRL_WARM], reg_wdata[CTRL_HOLD], reg_wdata[CTRL_EN]};

  always_ff @(posedge period_clk or negedge rst_n)
    if (!rst_n) period <= PERIOD_RESET;
    else        period <= reg_wdata;

  // Read data, registered
  assign n_ref_low  = n_ref[7:0];
  assign n_ref_high = {6'b0, n_ref[9:8]};

  always_comb
    case (reg_addr)
      ADDR_CTRL:   read_next = {4'b0, warm, selftest_busy, hold, enable};
      ADDR_STATUS: read_next = status;
      ADDR_PERIOD: read_next = period;
      ADDR_CODE_M: read_next = {1'b0, master_code};
      ADDR_CODE_S: read_next = {1'b0, slave_code};
      ADDR_TRIM:   read_next = {4'b0, trim};
      ADDR_NREF_L: read_next = n_ref_low;
      ADDR_NREF_H: read_next = n_ref_high;
      ADDR_ERROR:  read_next = error;
      ADDR_STEP:   read_next = coarse_counts;
      ADDR_SPAN:   read_next = {4'b0, span};
      ADDR_OFFSET: read_next = offset;
      default:     read_next = 8'h00;
    endcase

  always_ff @(posedge read_clk or negedge rst_n)
    if (!rst_n) reg_rdata <= 8'h00;
    else        reg_rdata <= read_next;

endmodule
