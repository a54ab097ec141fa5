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

  // Control and period
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable <= 1'b0;
      hold   <= 1'b0;
      warm   <= 1'b0;
      period <= PERIOD_RESET;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL:   {warm, hold, enable} <= {reg_wdata[CTRL_WARM], reg_wdata[CTRL_HOLD], reg_wdata[CTRL_EN]};
        ADDR_PERIOD: period         <= reg_wdata;
        default: ;
      endcase
    end

  // Read data, registered
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= 8'h00;
    else
      case (reg_addr)
        ADDR_CTRL:   reg_rdata <= {4'b0, warm, selftest_busy, hold, enable};
        ADDR_STATUS: reg_rdata <= status;
        ADDR_PERIOD: reg_rdata <= period;
        ADDR_CODE_M: reg_rdata <= {1'b0, master_code};
        ADDR_CODE_S: reg_rdata <= {1'b0, slave_code};
        ADDR_TRIM:   reg_rdata <= {4'b0, trim};
        ADDR_NREF_L: reg_rdata <= n_ref[7:0];
        ADDR_NREF_H: reg_rdata <= {6'b0, n_ref[9:8]};
        ADDR_ERROR:  reg_rdata <= error;
        ADDR_STEP:   reg_rdata <= coarse_counts;
        ADDR_SPAN:   reg_rdata <= {4'b0, span};
        ADDR_OFFSET: reg_rdata <= offset;
        default:     reg_rdata <= 8'h00;
      endcase

endmodule
