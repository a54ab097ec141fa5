// ---------------------------------------------------------------------------
// dll_reset_sync.sv   reset with synchronous release
// ---------------------------------------------------------------------------
`timescale 1ps/1ps
module dll_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic meta;
  logic sync_clk;

  // Both flops hold 1 once the release has passed, so their clock stops
  // there until the next reset.
  dll_clock_gate release_gate (.clk(clk), .enable(!rst_sync_n), .gated_clk(sync_clk));

  always_ff @(posedge sync_clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, meta} <= 2'b00;
    else        {rst_sync_n, meta} <= {meta, 1'b1};

endmodule
