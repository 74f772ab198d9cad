// SAR conversion controller of kotsar.
//
// A 4-bit counter steps through the 16 cycles of a conversion: tracking with
// every bottom plate at vref (cycles 1 to 5 after reset, 0 to 5 after that),
// then ten comparisons, the first made with no switching. Each decision of
// bits 9 to 1 is kept in one flop until the end of the conversion. It drives
// dp directly, and dn once its taken flag is set. The rising edge that starts
// the next conversion loads the result into the output register, pulses
// valid and returns every plate to vref.
//
// Only the two low counter bits run on the free-running clock. Every other
// flop sits behind one of the kit's clock gates, sg13g2_lgcp_1, and sees
// only the edges where it can change: four of sixteen for the high counter
// bits, three for the reset synchronizer, sample, compare and valid, two for
// the decision flops of a bit and one for the output register. A gate on
// the inverted clock makes comp_clk.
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
  // never sees a reset edge next to a clock edge. Reset holds the samplers
  // off and every plate at vref, and the two cycles after it charge the boot
  // capacitors, so the first conversion tracks and counts.
  // Its flops share the status gate below, which stays open while reset_n
  // is low.
  logic reset_meta;
  logic reset_n;
  logic status_clk;

  always_ff @(posedge status_clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // cycle counter
  // The high half changes only on the edges that end cycles 3, 7, 11 and
  // 15, so it has its own gate. The halves are separate signals, because a
  // vector written from two always_ff blocks fails the MULTIDRIVEN check.
  logic [3:0] cycle;
  logic [3:0] cycle_next;
  logic       last;
  logic [1:0] cycle_low;
  logic [1:0] cycle_high;
  logic       count_clk;

  assign cycle      = {cycle_high, cycle_low};
  assign last       = cycle == LastCycle;
  assign cycle_next = cycle + 4'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cycle_low <= '0;
    else          cycle_low <= cycle_next[1:0];

  sg13g2_lgcp_1 count_gate (.GATE(&cycle_low), .CLK(clk), .GCLK(count_clk));

  always_ff @(posedge count_clk or negedge reset_n)
    if (!reset_n) cycle_high <= '0;
    else          cycle_high <= cycle_next[3:2];

  // sampler and comparator clock enables
  // sample is loaded from the next count, so cycle 0 after reset does not
  // track and the first conversion tracks for five cycles.
  // These flops change only on the edges that end cycles 15, 0 and 5, and
  // the status gate passes just those, plus every edge while the
  // synchronizer has not released. They stay plain registered outputs,
  // because sample and comp_clk drive analog switches.
  logic compare;

  sg13g2_lgcp_1 status_gate (.GATE(!reset_n | last | cycle == '0 | cycle == LastTrack), .CLK(clk),
                             .GCLK(status_clk));

  always_ff @(posedge status_clk or negedge reset_n)
    if (!reset_n) begin
      sample  <= 1'b0;
      compare <= 1'b0;
      valid   <= 1'b0;
    end else begin
      sample  <= cycle_next <= LastTrack;
      compare <= cycle_next > LastTrack;
      valid   <= last;
    end

  // comparator clock
  // The comparator evaluates in the low half of cycles 6 to 15. Its clock
  // comes from a clock gate on the inverted clock, whose latch holds compare
  // while clk is low, so no skew between the clock tree's leaves can cut a
  // runt pulse from it. compare only rises while the gate's output is low
  // and falls with it, so the AND adds no hazard and takes comp_clk low as
  // soon as reset is asserted.
  logic clk_n;
  logic comp_gated;

  assign clk_n = ~clk;

  sg13g2_lgcp_1 comp_gate (.GATE(compare), .CLK(clk_n), .GCLK(comp_gated));

  assign comp_clk = comp_gated & compare;

  // decision and taken flops, one clock gate a bit
  // Bit k + 1 is decided in cycle 14 - k and switches capacitor k. The gate
  // of bit k passes the edge that ends that cycle, where the flops load, and
  // the edge that ends cycle 15, where they clear. Its enable comes from the
  // counter, which changes just after a rising edge, and the gate's latch
  // takes it while clk is low, so the gated clock cannot glitch. Each
  // decision is registered once, so a late or unresolved comparator still
  // switches exactly one side. The taken flag and a decision of 1 change on
  // the same edge, which can leave a short runt on dn.
  logic [8:0] decision;
  logic [8:0] taken;

  for (genvar k = 0; k < 9; k++) begin : gen_bit
    localparam logic [3:0] Decide = 4'(14 - k);

    logic decide;
    logic bit_clk;

    assign decide = cycle == Decide;

    sg13g2_lgcp_1 gate (.GATE(decide | last), .CLK(clk), .GCLK(bit_clk));

    logic decided;
    logic took;

    always_ff @(posedge bit_clk or negedge reset_n)
      if (!reset_n) begin
        decided <= 1'b0;
        took    <= 1'b0;
      end else begin
        decided <= decide & comp_p;
        took    <= decide;
      end

    assign decision[k] = decided;
    assign taken[k]    = took;
  end

  assign dp = decision;
  assign dn = taken & ~decision;

  // output register, behind its own gate
  // Loaded on the edge that ends cycle 15, while the decision flops still
  // hold their bits.
  logic code_clk;

  sg13g2_lgcp_1 code_gate (.GATE(last), .CLK(clk), .GCLK(code_clk));

  always_ff @(posedge code_clk or negedge reset_n)
    if (!reset_n) code <= '0;
    else          code <= {dp, comp_p};

endmodule
