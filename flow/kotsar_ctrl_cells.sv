// kotsar_ctrl with one scalar port a bit and supply ports, the top of the kit-cell netlist
module kotsar_ctrl_cells (
  input  logic clk,
  input  logic rst_n,
  input  logic comp_p,
  input  logic comp_n,
  output logic sample,
  output logic comp_clk,
  output logic dp8, dp7, dp6, dp5, dp4, dp3, dp2, dp1, dp0,
  output logic dn8, dn7, dn6, dn5, dn4, dn3, dn2, dn1, dn0,
  output logic code9, code8, code7, code6, code5, code4, code3, code2, code1, code0,
  output logic valid,
  inout  wire  vdd,
  inout  wire  vss
);

  kotsar_ctrl ctrl (
    .clk      (clk),
    .rst_n    (rst_n),
    .comp_p   (comp_p),
    .comp_n   (comp_n),
    .sample   (sample),
    .comp_clk (comp_clk),
    .dp       ({dp8, dp7, dp6, dp5, dp4, dp3, dp2, dp1, dp0}),
    .dn       ({dn8, dn7, dn6, dn5, dn4, dn3, dn2, dn1, dn0}),
    .code     ({code9, code8, code7, code6, code5, code4, code3, code2, code1, code0}),
    .valid    (valid)
  );

endmodule
