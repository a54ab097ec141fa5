// ---------------------------------------------------------------------------
// reg_port.svh   register port tasks of the logic testbenches
// ---------------------------------------------------------------------------
// Included inside a testbench module that declares clk_q, reg_addr, reg_wdata, reg_we,
// reg_rdata and ADDR_CTRL.

  task automatic write_reg(input logic [3:0] addr, input logic [7:0] data);
    @(posedge clk_q) #10;
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(posedge clk_q) #10;
    reg_we    = 1'b0;
    reg_addr  = ADDR_CTRL;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [7:0] data);
    @(posedge clk_q) #10;
    reg_addr = addr;
    @(posedge clk_q) #10;
    data     = reg_rdata;
    reg_addr = ADDR_CTRL;
  endtask
