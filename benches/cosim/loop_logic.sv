// ---------------------------------------------------------------------------
// loop_logic.sv   dll_ctrl with the loop bench's presets and writes
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

`ifndef PERIOD_REG
`define PERIOD_REG 8'd250
`endif
`ifndef TRIM_REG
`define TRIM_REG 4'd8
`endif
`ifndef NREF_REG
`define NREF_REG 10'd0
`endif
`ifndef STEP_REG
`define STEP_REG 8'd0
`endif
`ifndef CODE_M_REG
`define CODE_M_REG 7'h08
`endif
`ifndef CODE_S_REG
`define CODE_S_REG 7'h08
`endif
`ifndef OFFSET_REG
`define OFFSET_REG 8'd0
`endif
`ifndef SPAN_REG
`define SPAN_REG 4'd10
`endif
`ifndef CTRL_REG
`define CTRL_REG 8'h01
`endif

// One input vector and two output vectors, most significant bit first in the
// d_cosim port lists. The outputs are split because d_cosim's Icarus bridge
// hung once many bits of one 34-bit output port changed, while two ports
// of 17 bits run.
module loop_logic (
  input  logic [13:0] din,
  output logic [16:0] dout_high,
  output logic [16:0] dout_low
);

  logic       rst_n, clk_q, tdc_done, tdc_ovf;
  logic [9:0] tdc_count;
  logic       tdc_arm, code_wr_m, code_wr_s, lock, lol, pass;
  logic [1:0] tdc_sel;
  logic       tdc_win;
  logic [3:0] tdc_trim, fine_m1, fine_m2, fine_s;
  logic [2:0] coarse_m1, coarse_m2, coarse_s;

`ifdef BEHAVIOURAL_TDC
  // Bring-up with the behavioural converter: the count pins carry clk_d,
  // clk_t, clk_c, mst and lead out of the core instead of a count.
  logic       pin_done, pin_ovf;
  logic [9:0] pin_count;
  assign {rst_n, clk_q, pin_done, pin_ovf, pin_count} = din;

  tdc_behav converter (
    .clk_d(pin_count[0]), .clk_t(pin_count[1]), .clk_c(pin_count[2]), .mst(pin_count[3]),
    .lead(pin_count[4]), .arm(tdc_arm), .sel(tdc_sel), .win(tdc_win), .trim(tdc_trim),
    .count(tdc_count), .ovf(tdc_ovf), .done(tdc_done));
`else
  assign {rst_n, clk_q, tdc_done, tdc_ovf, tdc_count} = din;
`endif

  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic       reg_we;

  dll_ctrl dut (
    .clk_q, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .tdc_done, .tdc_count, .tdc_ovf, .tdc_arm, .tdc_sel, .tdc_win, .tdc_trim,
    .code_wr_m, .code_wr_s, .coarse_m1, .fine_m1, .coarse_m2, .fine_m2, .coarse_s, .fine_s,
    .lock, .lol, .pass);

  assign {dout_high, dout_low} = {tdc_arm, tdc_sel, tdc_win, tdc_trim, code_wr_m, code_wr_s,
                 coarse_m1, fine_m1, coarse_m2, fine_m2, coarse_s, fine_s, lock, lol, pass};

  // ------------------------------------------------------------------ register writes

  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_PERIOD = 4'd2;

  localparam logic [7:0] CTRL_VALUE = `CTRL_REG;
  localparam bit         WARM       = CTRL_VALUE[3];
  localparam logic [9:0] NREF_VALUE = `NREF_REG;

  // ------------------------------------------------------------------ cold start

  // Without WARM the writes of PERIOD and CTRL go out after the reset
  // release. The first goes out on the cycle in which the controller's
  // two-flop reset synchroniser lets go, one write a cycle after it.
  localparam int WRITES = 2;

  logic [3:0] write_addr [WRITES];
  logic [7:0] write_data [WRITES];
  logic [3:0] write_index;

  assign write_addr = '{ADDR_PERIOD, ADDR_CTRL};
  assign write_data = '{`PERIOD_REG, CTRL_VALUE};

  always_ff @(posedge clk_q or negedge rst_n)
    if (!rst_n) begin
      write_index <= '0;
      reg_we      <= 1'b0;
      reg_addr    <= ADDR_CTRL;
      reg_wdata   <= '0;
    end else begin
      reg_we <= 1'b0;
      if (write_index != 4'(WRITES + 1)) write_index <= write_index + 4'd1;
      if (write_index >= 4'd1 && write_index <= 4'(WRITES)) begin
        reg_we    <= 1'b1;
        reg_addr  <= write_addr[write_index - 4'd1];
        reg_wdata <= write_data[write_index - 4'd1];
      end else reg_addr <= ADDR_CTRL;
    end

  // ------------------------------------------------------------------ warm start from presets

  // With WARM the run starts where the register writes would have left it.
  // When the rst_n pin rises, the reset synchroniser is released and the
  // presets are loaded into the registers that the writes fill while EN is
  // low. The CTRL write is left to the port, so the first clk_q edge after
  // the release takes the warm start (and its window check) in the RTL, the
  // codes go out on that edge and the converter is armed on the next.
  // Each variable is forced and released at once, which leaves the preset in
  // it until its own process next assigns it.
  localparam logic [6:0] CODE_M = `CODE_M_REG;
  localparam logic [6:0] CODE_S = `CODE_S_REG;

  if (WARM) begin : warm_preset
    initial begin
      wait (rst_n === 1'b1);
      force dut.reset_sync.meta       = 1'b1;
      force dut.reset_sync.rst_sync_n = 1'b1;
      force dut.regs.period           = `PERIOD_REG;
      force dut.seq.trim              = 4'(`TRIM_REG);
      force dut.seq.n_ref             = NREF_VALUE;
      force dut.seq.coarse_counts     = 8'(`STEP_REG);
      force dut.seq.offset            = 8'(`OFFSET_REG);
      force dut.seq.span              = 4'(`SPAN_REG);
      force dut.seq.coarse_m1         = CODE_M[6:4];
      force dut.seq.fine_m1           = CODE_M[3:0];
      force dut.seq.coarse_m2         = CODE_M[6:4];
      force dut.seq.fine_m2           = CODE_M[3:0];
      force dut.seq.coarse_s          = CODE_S[6:4];
      force dut.seq.fine_s            = CODE_S[3:0];
      force write_index               = 4'(WRITES + 1);
      force reg_we                    = 1'b1;
      force reg_addr                  = ADDR_CTRL;
      force reg_wdata                 = CTRL_VALUE;
      release dut.reset_sync.meta;
      release dut.reset_sync.rst_sync_n;
      release dut.regs.period;
      release dut.seq.trim;
      release dut.seq.n_ref;
      release dut.seq.coarse_counts;
      release dut.seq.offset;
      release dut.seq.span;
      release dut.seq.coarse_m1;
      release dut.seq.fine_m1;
      release dut.seq.coarse_m2;
      release dut.seq.fine_m2;
      release dut.seq.coarse_s;
      release dut.seq.fine_s;
      release write_index;
      release reg_we;
      release reg_addr;
      release reg_wdata;
    end
  end

`ifdef NWR_REG
  // N_wr has no register, so every entry into TRACK converts the window
  // reference first. With NWR_REG the count is loaded after the warm start's
  // edge, and the first conversion is the window master conversion.
  if (WARM) begin : window_preset
    initial begin
      wait (rst_n === 1'b1);
      @(posedge clk_q);
      #1;
      force dut.seq.n_wr    = 8'(`NWR_REG);
      force dut.seq.cadence = 4'd0;
      release dut.seq.n_wr;
      release dut.seq.cadence;
    end
  end
`endif

`ifdef REPORT_CONV
  // ------------------------------------------------------------------ conversion report

  // One line per finished conversion, printed on the clk_q edge that takes
  // its count, with the codes in force while it ran.
  logic signed [11:0] report_error;

  // A window count is taken against N_wr, a full one against N_ref
  assign report_error = tdc_sel != 2'b01 ? 12'sd0 :
                        tdc_win          ? $signed({2'b0, tdc_count}) - $signed({4'b0, dut.seq.n_wr}) :
                                           $signed({2'b0, tdc_count}) - $signed({2'b0, dut.n_ref});

  always @(posedge clk_q)
    if (dut.tdc_if.conv_done)
      $display("CONV t_ps=%0d sel=%0d win=%0d count=%0d e=%0d coarse_m1=%0d fine_m1=%0d coarse_m2=%0d fine_m2=%0d coarse_s=%0d fine_s=%0d lock=%0d lol=%0d state=%0d",
               $time, tdc_sel, tdc_win, tdc_count, report_error, coarse_m1, fine_m1, coarse_m2, fine_m2,
               coarse_s, fine_s, lock, lol, dut.state);
`endif

endmodule
