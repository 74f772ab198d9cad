// SAR conversion controller of kotsar.
//
// A 4-bit counter steps through the 16 cycles of a conversion: six cycles of
// tracking with every bottom plate at vref, then ten comparisons, the first made
// with no switching. Each decision of bits 9 to 1 is kept in one flop until the
// end of the conversion. It drives dp directly, and dn once its taken flag is
// set. The rising edge that starts the next conversion loads the result into
// the output register, pulses valid and returns every plate to vref.
module kotsar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp_p,
  input  logic       comp_n,
  output logic       sample,
  output logic       comp_clk,
  output logic [8:0] dp,
  output logic [8:0] dn,
  output logic [9:0] code,
  output logic       valid
);

  localparam logic [3:0] LastTrack = 4'd5;
  localparam logic [3:0] LastCycle = 4'd15;

  // Every decision is taken from comp_p alone, so comp_n stays unconnected.
  logic unused_comp_n;
  assign unused_comp_n = comp_n;

  // reset synchronizer
  // Assertion is asynchronous, release is aligned to clk so the counter
  // never sees a reset edge next to a clock edge.
  logic reset_meta;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // cycle counter
  // live stays low for the first conversion after reset, which keeps the
  // samplers off while their boot capacitors charge.
  logic [3:0] cycle;
  logic [3:0] cycle_next;
  logic       live;
  logic       live_next;
  logic       last;

  assign last       = cycle == LastCycle;
  assign cycle_next = cycle + 4'd1;
  assign live_next  = live | last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cycle <= '0;
      live  <= 1'b0;
    end else begin
      cycle <= cycle_next;
      live  <= live_next;
    end

  // sampler and comparator clock enables
  logic compare;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sample  <= 1'b0;
      compare <= 1'b0;
      valid   <= 1'b0;
    end else begin
      sample  <= live_next && cycle_next <= LastTrack;
      compare <= live_next && cycle_next > LastTrack;
      valid   <= live && last;
    end

  // compare changes only on rising edges, while clk is high, so the AND
  // cannot glitch
  assign comp_clk = compare & ~clk;

  // decision and taken flops
  // Bit k + 1 is decided in cycle 14 - k and switches capacitor k. Each
  // decision is registered once, so a late or unresolved comparator still
  // switches exactly one side. Every flop runs on clk itself with an
  // enable, because small kit-cell decks with clock gates stopped ngspice
  // with "timestep too small" within 2 us. The taken flag and a decision of
  // 1 change on the same edge, which can leave a short runt on dn.
  logic [8:0] decision;
  logic [8:0] taken;

  for (genvar k = 0; k < 9; k++) begin : gen_bit
    localparam logic [3:0] Decide = 4'(14 - k);

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) begin
        decision[k] <= 1'b0;
        taken[k]    <= 1'b0;
      end else if (last) begin
        decision[k] <= 1'b0;
        taken[k]    <= 1'b0;
      end else if (live && cycle == Decide) begin
        decision[k] <= comp_p;
        taken[k]    <= 1'b1;
      end
  end

  assign dp = decision;
  assign dn = taken & ~decision;

  // output register
  // Loaded on the edge that ends cycle 15, while the decision flops still
  // hold their bits.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)          code <= '0;
    else if (live && last) code <= {dp, comp_p};

endmodule
