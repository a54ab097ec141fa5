// ---------------------------------------------------------------------------
// dll_regs.sv   register block of the DLL controller
// ---------------------------------------------------------------------------
module dll_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic [7:0] status,
  input  logic [6:0] master_code,
  input  logic [6:0] slave_code,
  input  logic [7:0] n_ref_low,
  input  logic [3:0] trim,
  output logic       enable,
  output logic       preset_start,
  output logic [7:0] period,
  output logic [6:0] preset_code,
  output logic       period_write,
  output logic       status_read
);

  // Register map
  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_PERIOD = 3'd1;
  localparam logic [2:0] ADDR_PRESET = 3'd2;
  localparam logic [2:0] ADDR_STATUS = 3'd3;
  localparam logic [2:0] ADDR_MASTER = 3'd4;
  localparam logic [2:0] ADDR_SLAVE  = 3'd5;
  localparam logic [2:0] ADDR_NREF   = 3'd6;
  localparam logic [2:0] ADDR_TRIM   = 3'd7;

  localparam logic [7:0] PERIOD_RESET = 8'd250;
  localparam logic [6:0] PRESET_RESET = 7'h08;

  assign period_write = reg_we && reg_addr == ADDR_PERIOD;

  // A read is a cycle with the status address and no write, so the host
  // parks the address elsewhere when it is not reading.
  assign status_read = !reg_we && reg_addr == ADDR_STATUS;

  // Writable registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable       <= 1'b0;
      preset_start <= 1'b0;
      period       <= PERIOD_RESET;
      preset_code  <= PRESET_RESET;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL:   {preset_start, enable} <= reg_wdata[1:0];
        ADDR_PERIOD: period                 <= reg_wdata;
        ADDR_PRESET: preset_code            <= reg_wdata[6:0];
        default: ;
      endcase
    end

  // Read data, registered
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= 8'h00;
    else
      case (reg_addr)
        ADDR_CTRL:   reg_rdata <= {6'b0, preset_start, enable};
        ADDR_PERIOD: reg_rdata <= period;
        ADDR_PRESET: reg_rdata <= {1'b0, preset_code};
        ADDR_STATUS: reg_rdata <= status;
        ADDR_MASTER: reg_rdata <= {1'b0, master_code};
        ADDR_SLAVE:  reg_rdata <= {1'b0, slave_code};
        ADDR_NREF:   reg_rdata <= n_ref_low;
        ADDR_TRIM:   reg_rdata <= {4'b0, trim};
      endcase

endmodule
