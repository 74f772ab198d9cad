// kotsar_ctrl with one input and one output vector, for d_cosim through vlnggen
module kotsar_ctrl_cosim (
  input  logic [3:0]  in,
  output logic [30:0] out
);

  kotsar_ctrl ctrl (
    .clk      (in[3]),
    .rst_n    (in[2]),
    .comp_p   (in[1]),
    .comp_n   (in[0]),
    .sample   (out[30]),
    .comp_clk (out[29]),
    .dp       (out[28:20]),
    .dn       (out[19:11]),
    .code     (out[10:1]),
    .valid    (out[0])
  );

endmodule
