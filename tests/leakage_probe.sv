// The model's leakage into its held P plate along the plate axis at one input
`timescale 1ns / 1ps

module leakage_probe;

  logic [9:0] code;
  logic       valid;
  real        input_volts;

  kotsar dut (.vinp(0.5), .vinn(0.5), .vref(1.0), .clk(1'b0), .rst_n(1'b0), .trim(5'd16), .code, .valid);

  initial begin
    if (!$value$plusargs("input=%f", input_volts)) input_volts = 0.5;
    #1;
    for (int index = 0; index <= 60; index++)
      $display("leak %0.4f %0.6e", 0.005 * index, dut.leakage(0.005 * index, input_volts));
    $finish;
  end

endmodule
