// ---------------------------------------------------------------------------
// dll_clock_gate.sv   latch-based clock gate of the controller
// ---------------------------------------------------------------------------
`timescale 1ps/1ps
module dll_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 cell (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );
`else
  // The latch is open while clk is low, so an enable that settles after a
  // rising edge takes effect at the next one, as in the kit cell.
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
