// Integrated clock gate: the kit cell in synthesis, a latch and AND in simulation
module kotsar_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (.GCLK(gated_clk), .CLK(clk), .GATE(enable));
`else
  logic enable_latched;

  // the latch is open while clk is low, so enable may settle anywhere in the high half
  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
