// ---------------------------------------------------------------------------
// tb_preset.sv   co-simulation presets against register writes
// ---------------------------------------------------------------------------
`timescale 1ps/1ps
module tb_preset;

  localparam real CLK_Q_PS  = 10000.0;
  localparam real RELEASE_PS = 23000.0;
  localparam int  EDGES     = 160;

  localparam logic [7:0] PERIOD = 8'd250;
  localparam logic [3:0] TRIM   = 4'd9;
  localparam logic [9:0] N_REF  = 10'd130;
  localparam logic [7:0] STEP   = 8'd21;
  localparam logic [3:0] SPAN   = 4'd11;
  localparam logic [6:0] CODE_M = 7'h2f;
  localparam logic [6:0] CODE_S = 7'h2c;
  localparam logic [7:0] CTRL   = 8'h09;

  // counts of the stand-in converter
  localparam int N_WR          = 45;
  localparam int LOCK_POSITION = 70;
  localparam int DONE_CYCLES   = 2;

  logic       clk_q = 1'b0, rst_n = 1'b0, done = 1'b0, ovf = 1'b0;
  logic [9:0] count = 10'd0;

  logic       arm, win, wr_m, wr_s, lock, lol, pass;
  logic [1:0] sel;
  logic [3:0] trim, fine_m1, fine_m2, fine_s;
  logic [2:0] coarse_m1, coarse_m2, coarse_s;

  always #(CLK_Q_PS / 2.0) clk_q = ~clk_q;
  initial #(RELEASE_PS) rst_n = 1'b1;

  // ------------------------------------------------------------------ logic
`ifdef PRESET_PATH
  logic [33:0] dout;

  loop_logic wrapper (.din({rst_n, clk_q, done, ovf, count}), .dout_high(dout[33:17]), .dout_low(dout[16:0]));

  assign {arm, sel, win, trim, wr_m, wr_s, coarse_m1, fine_m1, coarse_m2, fine_m2, coarse_s, fine_s, lock, lol, pass} = dout;
  wire enable = wrapper.dut.regs.enable;
`else
  // The register writes that the wrapper made before it took presets: one a
  // cycle once the controller's reset synchroniser lets go.
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0, reg_rdata;
  logic       reg_we = 1'b0;

  dll_ctrl dut (
    .clk_q, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .tdc_done (done), .tdc_count (count), .tdc_ovf (ovf), .tdc_arm (arm), .tdc_sel (sel), .tdc_win (win),
    .tdc_trim (trim), .code_wr_m (wr_m), .code_wr_s (wr_s), .coarse_m1, .fine_m1, .coarse_m2, .fine_m2,
    .coarse_s, .fine_s,
    .lock, .lol, .pass);
  wire enable = dut.regs.enable;

  logic [3:0] addresses [9] = '{4'd2, 4'd5, 4'd6, 4'd7, 4'd9, 4'd10, 4'd3, 4'd4, 4'd0};
  logic [7:0] values    [9] = '{PERIOD, 8'(TRIM), N_REF[7:0], 8'(N_REF[9:8]), STEP, 8'(SPAN), 8'(CODE_M), 8'(CODE_S),
                                CTRL};

  initial begin
    wait (rst_n);
    repeat (2) @(posedge clk_q);
    for (int i = 0; i < 9; i++) begin
      #100;
      reg_we    = 1'b1;
      reg_addr  = addresses[i];
      reg_wdata = values[i];
      @(posedge clk_q);
    end
    #100;
    reg_we   = 1'b0;
    reg_addr = 4'd0;
  end
`endif

  // ------------------------------------------------------------------ converter
  // Answers DONE_CYCLES edges after arm with a count that places the master
  // one count a segment LSB from LOCK_POSITION, the sum of both segments'
  // positions at SPAN. With REFERENCE_DITHER every other window reference
  // reads one count more.
  int references = 0;

  function automatic int answer();
    int position;
    position = SPAN * (coarse_m1 + coarse_m2) + fine_m1 + fine_m2;
    case ({sel, win})
      3'b000:  return N_REF;
`ifdef REFERENCE_DITHER
      3'b001: begin
        references = references + 1;
        return N_WR + references % 2;
      end
`else
      3'b001:  return N_WR;
`endif
      3'b011:  return N_WR + position - LOCK_POSITION;
      3'b100:  return N_REF / 2;
      default: return 2 * N_REF;
    endcase
  endfunction

  int waited = -1;

  always @(posedge clk_q) begin
    #1000;
    if (!arm) begin
      done   = 1'b0;
      waited = -1;
    end else if (waited < 0) waited = 0;
    else if (waited < DONE_CYCLES) begin
      waited = waited + 1;
      if (waited == DONE_CYCLES) begin
        count = 10'(answer());
        done  = 1'b1;
      end
    end
  end

  // ------------------------------------------------------------------ trace
  // Edges count from the release of rst_n; the trace counts from the edge
  // that raises EN.
  int edge_count = 0, warm_edge = -1, first_arm = -1, first_write = -1, traced = 0;

  always @(posedge clk_q) begin
    #2000;
    if (rst_n) begin
      edge_count = edge_count + 1;
      if (enable && warm_edge < 0) warm_edge = edge_count;
      if (arm && first_arm < 0) first_arm = edge_count;
      if ((wr_m || wr_s) && first_write < 0) first_write = edge_count;
      if (warm_edge >= 0 && traced < EDGES) begin
        $display("TRACE %0d arm %0d sel %0d win %0d trim %0d wr %0d%0d master %0d/%0d %0d/%0d slave %0d/%0d lock %0d lol %0d pass %0d",
                 traced, arm, sel, win, trim, wr_m, wr_s, coarse_m1, fine_m1, coarse_m2, fine_m2, coarse_s, fine_s,
                 lock, lol, pass);
        traced = traced + 1;
      end
      if (traced == EDGES) begin
        $display("EDGES warm %0d first_write %0d first_arm %0d", warm_edge, first_write, first_arm);
        $finish;
      end
    end
  end

  initial begin
    #(RELEASE_PS + 400.0 * CLK_Q_PS);
    $fatal(1, "no warm start");
  end

endmodule
