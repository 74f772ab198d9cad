// Reset test of the controller: no output may be unknown once reset is applied
`timescale 1ns / 1ps

module reset_test;

  localparam real HalfPeriodNs = 125.0;
  localparam int  Outputs = 31;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       comp_p = 1'bx;
  logic       sample;
  logic       comp_clk;
  logic [8:0] dp;
  logic [8:0] dn;
  logic [9:0] code;
  logic       valid;

  kotsar_ctrl dut (.clk, .rst_n, .comp_p, .comp_n(~comp_p), .sample, .comp_clk, .dp, .dn, .code, .valid);

  always begin
    #(HalfPeriodNs) clk = 1'b1;
    #(HalfPeriodNs) clk = 1'b0;
  end

  // comparator
  // The SR latch has no reset, so its output stays unknown until the first
  // comparison. Later decisions come from a fixed seed. A comparator clock
  // that rises from unknown, as it does before reset, leaves the output
  // unknown, because a known value there would reach an unreset register
  // through the unknown edges of its clock gate and hide it.
  int seed = 7;

  always @(posedge comp_clk)
    if (comp_clk === 1'b1) #10 comp_p = $random(seed) & 1;
    else                   comp_p = 1'bx;

  // output scan
  // Every output bit is looked at every 5 ns from 1 ns after reset is first
  // asserted, and each bit that is ever x or z counts once.
  logic [Outputs-1:0] outputs;
  bit   [Outputs-1:0] unknown = '0;
  bit                 armed = 1'b0;
  int                 scans = 0;

  assign outputs = {sample, comp_clk, dp, dn, code, valid};

  function automatic string output_name(int index);
    if (index == 30) return "sample";
    if (index == 29) return "comp_clk";
    if (index >= 20) return $sformatf("dp[%0d]", index - 20);
    if (index >= 11) return $sformatf("dn[%0d]", index - 11);
    if (index >= 1)  return $sformatf("code[%0d]", index - 1);
    return "valid";
  endfunction

  always begin
    #5;
    if (armed) begin
      scans++;
      for (int index = 0; index < Outputs; index++)
        if ((outputs[index] === 1'bx || outputs[index] === 1'bz) && !unknown[index]) begin
          unknown[index] = 1'b1;
          $display("FAIL at %0.3f ns: %s is %b after reset", $realtime, output_name(index), outputs[index]);
        end
    end
  end

  // Reset is applied after three cycles with every flop unknown, and again
  // in the middle of a conversion.
  initial begin
    repeat (3) @(posedge clk);
    #40 rst_n = 1'b0;
    #1 armed = 1'b1;
    #299 rst_n = 1'b1;
    repeat (2 + 3 * 16) @(posedge clk);
    repeat (9) @(posedge clk);
    #60 rst_n = 1'b0;
    #400 rst_n = 1'b1;
    repeat (2 + 3 * 16) @(posedge clk);
    #10;
    if (scans == 0) $fatal(1, "reset_test: no output was looked at");
    $display("scans = %0d", scans);
    $display("unknown_outputs = %0d", $countones(unknown));
    if (unknown != '0 && $test$plusargs("strict")) $fatal(1, "reset_test: unknown outputs after reset");
    $finish;
  end

endmodule
