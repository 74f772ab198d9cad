// SAR conversion controller of kotsar.
//
// A 4-bit counter steps through the 16 cycles of a conversion: six cycles of
// tracking with every bottom plate at vref, then ten comparisons, the first made
// with no switching. Each decision of bits 9 to 1 is kept in one flop until the
// end of the conversion. It drives dp directly, and dn once its group's count
// shows it taken. The rising edge that starts the next conversion loads the
// result into a clock-gated output register, pulses valid and returns every
// plate to vref.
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

  // decision flops
  // Bit k is decided in cycle 15-k. The decisions are clocked in three gated
  // groups, each enabled for its own three decisions and for the clearing edge
  // at the end of cycle 15, so they take four clock edges a conversion. Each
  // decision is registered once, in held, so a late or unresolved comparator
  // still switches exactly one side.
  //
  // dn also needs to know which decisions are made. A decode of the cycle
  // counter glitches while several counter bits change, and dn would pass the
  // glitch to a plate, so each group counts its own decisions in Gray code
  // (00, 01, 11, 10), where every edge changes one bit and each taken flag is
  // a single gate. The count and a decision of 1 still change on the same
  // edge, which leaves a runt on dn (up to 0.62 V at tt) that the core's kit
  // buffers do not pass.
  logic [8:0] decision;
  logic [8:0] taken;
  logic [2:0] group_enable;
  logic [2:0] group_clk;

  for (genvar g = 0; g < 3; g++) begin : gen_group
    localparam logic [3:0] First = 4'(6 + 3 * g);
    localparam int Top = 8 - 3 * g;

    assign group_enable[g] = live && ((cycle >= First && cycle <= First + 4'd2) || last);

    kotsar_clock_gate gate (.clk(clk), .enable(group_enable[g]), .gated_clk(group_clk[g]));

    // held[2] takes the decision made in cycle First
    logic [2:0] held;
    logic [1:0] count;

    always_ff @(posedge group_clk[g] or negedge reset_n)
      if (!reset_n) begin
        held  <= '0;
        count <= '0;
      end else if (last) begin
        held  <= '0;
        count <= '0;
      end else begin
        count <= {count[0], ~count[1]};
        for (int j = 0; j < 3; j++)
          if (cycle == First + 4'(j))
            held[2 - j] <= comp_p;
      end

    assign decision[Top -: 3] = held;
    assign taken[Top -: 3]    = {count[1] | count[0], count[1], count[1] & ~count[0]};
  end

  assign dp = decision;
  assign dn = taken & ~decision;

  // output register
  // Loaded once a conversion on the edge that ends cycle 15, while the
  // decision flops still hold their bits.
  logic code_clk;

  kotsar_clock_gate code_gate (.clk(clk), .enable(live && last), .gated_clk(code_clk));

  always_ff @(posedge code_clk or negedge reset_n)
    if (!reset_n) code <= '0;
    else          code <= {dp, comp_p};

endmodule
