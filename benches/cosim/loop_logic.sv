// ---------------------------------------------------------------------------
// loop_logic.sv   dll_ctrl with the loop bench's register writes
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

`ifndef PERIOD_REG
`define PERIOD_REG 8'd250
`endif
`ifndef PRESET_REG
`define PRESET_REG 8'h08
`endif
`ifndef CTRL_REG
`define CTRL_REG 8'h03
`endif

// One input and one output vector, most significant bit first in the
// d_cosim port lists.
module loop_logic (
  input  logic [13:0] din,
  output logic [25:0] dout
);

  logic       rst_n, clk_q, tdc_done, tdc_ovf;
  logic [9:0] tdc_count;
  logic       tdc_arm, code_wr_m, code_wr_s, lock, lol, pass;
  logic [1:0] tdc_sel;
  logic [3:0] tdc_trim, fine_m, fine_s;
  logic [2:0] coarse_m, coarse_s;

`ifdef BEHAVIOURAL_TDC
  // Bring-up with the behavioural converter: the count pins carry clk_d,
  // clk_t, clk_c, mst and lead out of the core instead of a count.
  logic       pin_done, pin_ovf;
  logic [9:0] pin_count;
  assign {rst_n, clk_q, pin_done, pin_ovf, pin_count} = din;

  tdc_behav converter (
    .clk_d(pin_count[0]), .clk_t(pin_count[1]), .clk_c(pin_count[2]), .mst(pin_count[3]),
    .lead(pin_count[4]), .arm(tdc_arm), .sel(tdc_sel), .trim(tdc_trim),
    .count(tdc_count), .ovf(tdc_ovf), .done(tdc_done));
`else
  assign {rst_n, clk_q, tdc_done, tdc_ovf, tdc_count} = din;
`endif

  logic [2:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic       reg_we;


  dll_ctrl dut (
    .clk_q, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .tdc_done, .tdc_count, .tdc_ovf, .tdc_arm, .tdc_sel, .tdc_trim,
    .code_wr_m, .code_wr_s, .coarse_m, .fine_m, .coarse_s, .fine_s,
    .lock, .lol, .pass);

  assign dout = {tdc_arm, tdc_sel, tdc_trim, code_wr_m, code_wr_s,
                 coarse_m, fine_m, coarse_s, fine_s, lock, lol, pass};

  // register writes after reset: period, preset, then enable
  logic [2:0] step;
  always_ff @(posedge clk_q or negedge rst_n)
    if (!rst_n) begin
      step      <= '0;
      reg_we    <= 1'b0;
      reg_addr  <= '0;
      reg_wdata <= '0;
    end else begin
      reg_we <= 1'b0;
      if (step != 3'd7) step <= step + 3'd1;
      case (step)
        3'd2: begin reg_we <= 1'b1; reg_addr <= 3'd1; reg_wdata <= `PERIOD_REG; end
        3'd3: begin reg_we <= 1'b1; reg_addr <= 3'd2; reg_wdata <= `PRESET_REG; end
        3'd4: begin reg_we <= 1'b1; reg_addr <= 3'd0; reg_wdata <= `CTRL_REG;   end
        default: ;
      endcase
    end

endmodule
