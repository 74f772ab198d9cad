// Self-checking bench of the controller inside the real-number model
`timescale 1ns / 1ps

module logic_bench;

  localparam int  Bits = 9;
  localparam int  SyncEdges = 2;
  localparam int  ConversionCycles = 16;
  localparam int  TrackCycles = 6;
  localparam int  FirstTrackCycles = 5;
  localparam int  FirstSampleEdge = SyncEdges + 1;
  localparam int  FirstValidEdge = SyncEdges + ConversionCycles;
  localparam int  Tracking = 10;
  localparam real HalfPeriodNs = 125.0;

  real        vinp = 0.5;
  real        vinn = 0.5;
  real        vref = 1.0;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [4:0] trim = 5'd16;
  logic [9:0] code;
  logic       valid;

  kotsar dut (.vinp, .vinn, .vref, .clk, .rst_n, .trim, .code, .valid);

  always begin
    #(HalfPeriodNs) clk = 1'b1;
    #(HalfPeriodNs) clk = 1'b0;
  end

  // failures
  int failures = 0;

  function automatic void fail(string text);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, text);
  endfunction

  // reference search
  // Each decision is made again here from the model's held plates, with the
  // bench's own record of the switched capacitors and the model's comparator
  // parameters.
  function automatic real side_total(bit p_side);
    real total;
    total = p_side ? dut.c_dummy_p + dut.cp_p : dut.c_dummy_n + dut.cp_n;
    for (int k = 0; k < Bits; k++) total += p_side ? dut.c_p[k] : dut.c_n[k];
    return total;
  endfunction

  function automatic real switched(bit p_side, logic [8:0] mask);
    real sum = 0.0;
    for (int k = 0; k < Bits; k++)
      if (mask[k]) sum += p_side ? dut.c_p[k] : dut.c_n[k];
    return vref * sum / side_total(p_side);
  endfunction

  function automatic real interpolated(real low, real middle, real high, real common_mode);
    if (common_mode <= 0.0) return low;
    if (common_mode >= 0.5) return high;
    if (common_mode < 0.25) return low + common_mode / 0.25 * (middle - low);
    return middle + (common_mode - 0.25) / 0.25 * (high - middle);
  endfunction

  function automatic bit reference_decision(logic [8:0] mask_p, logic [8:0] mask_n);
    real plate_p, plate_n, common_mode, offset, step;
    plate_p = dut.held_p - switched(1'b1, mask_p);
    plate_n = dut.held_n - switched(1'b0, mask_n);
    common_mode = (plate_p + plate_n) / 2;
    offset = interpolated(dut.offset_mv[0], dut.offset_mv[1], dut.offset_mv[2], common_mode);
    step = interpolated(dut.step_mv[0], dut.step_mv[1], dut.step_mv[2], common_mode);
    return (plate_p - plate_n) * 1e3 > offset + (real'(trim) - 15.5) * step;
  endfunction

  function automatic real gain();
    return 0.5 * ((side_total(1'b1) - dut.cp_p) / side_total(1'b1) + (side_total(1'b0) - dut.cp_n) / side_total(1'b0));
  endfunction

  // code check
  // Each held conversion is followed bit by bit. After every capture edge the
  // plates must be switched exactly as the reference says, and the load edge
  // must give the reference's code and return every plate to vref. A bit
  // whose decision the bench moves onto the capture edge may go either way,
  // so the reference takes what was switched and goes on from there.
  int late_bit = -1;
  bit late_value;
  int codes_checked = 0;
  int clock_edges = 0;
  int checked_edge = -1;

  always @(posedge clk) clock_edges++;

  always begin : code_check
    logic [8:0] mask_p, mask_n;
    logic [9:0] expected;
    bit         decision;
    int         k;

    do @(negedge dut.sample); while (rst_n !== 1'b1);
    mask_p = '0;
    mask_n = '0;
    expected = '0;

    for (int bit_index = 9; bit_index >= 0; bit_index--) begin
      @(posedge dut.comp_clk);
      decision = reference_decision(mask_p, mask_n);
      @(posedge clk);
      #1;
      if (bit_index > 0) begin
        k = bit_index - 1;
        if (dut.dp[k] === dut.dn[k])
          fail($sformatf("bit %0d switched dp %b and dn %b, exactly one expected", bit_index, dut.dp[k], dut.dn[k]));
        else if (late_bit == bit_index) begin
          decision = dut.dp[k];
          if (decision !== late_value)
            fail($sformatf("bit %0d took %b where the turned-over comparator gave %b, so the late test did not act", bit_index, decision, late_value));
        end
        else if (dut.dp[k] !== decision)
          fail($sformatf("bit %0d decided %b, reference %b", bit_index, dut.dp[k], decision));
        if (decision) mask_p[k] = 1'b1;
        else          mask_n[k] = 1'b1;
        if (dut.dp !== mask_p || dut.dn !== mask_n)
          fail($sformatf("after bit %0d dp %b dn %b, reference %b %b", bit_index, dut.dp, dut.dn, mask_p, mask_n));
      end
      expected[bit_index] = decision;
    end

    if (valid !== 1'b1) fail("no valid on the load edge");
    if (code !== expected) fail($sformatf("code %0d, reference %0d", code, expected));
    if (dut.dp !== '0 || dut.dn !== '0) fail($sformatf("plates not back at vref after the load edge: dp %b dn %b", dut.dp, dut.dn));
    codes_checked++;
    checked_edge = clock_edges;
  end

  // sequence check
  // Edges are counted from the release of reset. The synchronizer holds the
  // counter for two edges, and the first conversion then tracks for five
  // cycles because sample follows the next count. Every later conversion
  // tracks for six. Each one tracks with every plate at vref, makes ten
  // comparisons and ends in one valid cycle, whose code the code check must
  // have taken.
  int  edges = 0;
  int  last_valid_edge = -1;
  int  track_edges = 0;
  int  comparisons = 0;
  int  valids = 0;
  bit  tracked = 1'b0;
  bit  holding = 1'b0;
  bit  sample_before = 1'b0;
  bit  valid_before = 1'b0;

  // plates from reset to the first capture
  // Every plate must stay at vref from 0.5 ns after reset is asserted, which
  // gives the asynchronous clear its time step, to the edge that captures
  // bit 9. That edge comes half a cycle after the first comparator clock.
  // Each reset reports at most one failure here.
  bit  plates_held = 1'b0;
  real capture_ns = -1.0;

  always @(negedge rst_n) begin
    disable code_check;
    edges = 0;
    last_valid_edge = -1;
    track_edges = 0;
    comparisons = 0;
    tracked = 1'b0;
    holding = 1'b0;
    sample_before = 1'b0;
    valid_before = 1'b0;
    plates_held = 1'b0;
    capture_ns = -1.0;
    #0.5 plates_held = 1'b1;
  end

  always @(dut.dp, dut.dn, plates_held)
    if (plates_held && (capture_ns < 0.0 || $realtime < capture_ns) && (dut.dp !== '0 || dut.dn !== '0)) begin
      fail($sformatf("plates off vref between reset and the first capture: dp %b dn %b", dut.dp, dut.dn));
      plates_held = 1'b0;
    end

  always @(posedge dut.comp_clk)
    if (rst_n === 1'b1) begin
      comparisons++;
      if (capture_ns < 0.0) capture_ns = $realtime + HalfPeriodNs;
    end

  task automatic expect_checked(int load_edge);
    #1;
    if (checked_edge != load_edge) fail("valid with no code checked against the reference");
  endtask

  always @(posedge clk) begin
    int track_expected;
    #1;
    if (rst_n === 1'b1) begin
      edges++;

      if (valid === 1'b1) begin
        valids++;
        if (valid_before) fail("valid high for more than one cycle");
        else begin
          fork expect_checked(clock_edges); join_none
          if (last_valid_edge < 0 && edges != FirstValidEdge)
            fail($sformatf("first valid after reset on edge %0d, %0d expected", edges, FirstValidEdge));
          else if (last_valid_edge >= 0 && edges - last_valid_edge != ConversionCycles)
            fail($sformatf("valid %0d cycles after the last, %0d expected", edges - last_valid_edge, ConversionCycles));
          if (!tracked) fail("valid after a conversion that did not track");
          if (comparisons != 10) fail($sformatf("valid after %0d comparisons, 10 expected", comparisons));
        end
        tracked = 1'b0;
        last_valid_edge = edges;
      end else if (valid !== 1'b0) begin
        fail($sformatf("valid is %b", valid));
      end else if (last_valid_edge < 0 ? edges == FirstValidEdge + 1 : edges - last_valid_edge == ConversionCycles + 1) begin
        fail("valid missing");
      end
      valid_before = valid === 1'b1;

      if (dut.sample === 1'b1) begin
        if (!sample_before && edges != (last_valid_edge < 0 ? FirstSampleEdge : last_valid_edge))
          fail($sformatf("tracking starts on edge %0d, not with a conversion", edges));
        track_edges++;
        comparisons = 0;
        holding = 1'b0;
      end else if (dut.sample !== 1'b0) begin
        fail($sformatf("sample is %b", dut.sample));
      end else if (sample_before) begin
        track_expected = last_valid_edge < 0 ? FirstTrackCycles : TrackCycles;
        if (track_edges != track_expected)
          fail($sformatf("tracked for %0d cycles, %0d expected", track_edges, track_expected));
        tracked = track_edges == track_expected;
        holding = 1'b1;
        track_edges = 0;
      end
      sample_before = dut.sample === 1'b1;
    end
  end

  // Every plate must sit at vref and the comparator must rest while tracking,
  // which is checked in both halves of the cycle.
  always @(clk) begin
    #1;
    if (rst_n === 1'b1 && dut.sample === 1'b1) begin
      if (dut.dp !== '0 || dut.dn !== '0) fail($sformatf("tracking with dp %b dn %b", dut.dp, dut.dn));
      if (dut.comp_clk !== 1'b0) fail("comparator clocked while tracking");
    end
  end

  // stimulus
  bit  tone_on = 1'b0;
  real tone_amplitude, tone_frequency, tone_start;

  always begin
    #5;
    if (tone_on) begin
      vinp = vref / 2 + tone_amplitude / 2 * $sin(2.0 * 3.14159265358979 * tone_frequency * ($realtime - tone_start) * 1e-9);
      vinn = vref - vinp;
    end
  end

  task automatic set_level(real difference);
    vinp = (vref + difference) / 2;
    vinn = (vref - difference) / 2;
  endtask

  task automatic next_valid();
    int waited = 0;
    do begin
      @(posedge clk);
      #1;
      waited++;
    end while (valid !== 1'b1 && waited < 2 * ConversionCycles + SyncEdges + 2);
    if (valid !== 1'b1) fail($sformatf("no valid within %0d cycles", waited));
  endtask

  // The code of a DC level is also held to the ideal transfer of the
  // converter's own range, which the reference and the model could not both
  // miss by the same mistake.
  task automatic convert_level(real difference);
    real ideal;
    set_level(difference);
    next_valid();
    ideal = 512.0 + 512.0 * difference / (gain() * vref);
    if (ideal < 0.0) ideal = 0.0;
    if (ideal > 1023.0) ideal = 1023.0;
    if (code - ideal > 2.0 || ideal - code > 2.0)
      fail($sformatf("code %0d at %0.4f V, ideal %0.1f", code, difference, ideal));
  endtask

  // The comparator's output is turned over at offset_ns from the edge that
  // captures bit bit_index, one of bits 9 to 1. Without cell delays a change
  // before the edge is taken and one after it is not, and the code check
  // holds the controller to that, so a turn-over that missed its edge
  // cannot pass unseen.
  task automatic late_decision(int bit_index, real offset_ns);
    @(negedge dut.sample);
    late_bit = bit_index;
    repeat (10 - bit_index) @(posedge dut.comp_clk);
    #(HalfPeriodNs + offset_ns);
    late_value = offset_ns < 0.0 ? ~dut.comp_p : dut.comp_p;
    if (dut.comp_p) force dut.comp_p = 1'b0;
    else            force dut.comp_p = 1'b1;
    #20;
    release dut.comp_p;
  endtask

  // resets
  function automatic string stage_name(int stage);
    if (stage == Tracking) return "tracking";
    return $sformatf("bit %0d", stage);
  endfunction

  // The stage is read from the pins. Bit b is compared in the cycle after
  // 9 - b comparator clocks, and its own clock rises as clk falls.
  function automatic bit in_stage(int stage);
    if (rst_n !== 1'b1) return 1'b0;
    if (stage == Tracking) return dut.sample === 1'b1;
    return dut.sample === 1'b0 && holding && comparisons == (clk ? 9 - stage : 10 - stage);
  endfunction

  task automatic reset_pulse(real hold_ns);
    rst_n = 1'b0;
    #(hold_ns / 2);
    check_reset_outputs();
    #(hold_ns / 2);
    check_reset_outputs();
    rst_n = 1'b1;
  endtask

  task automatic check_reset_outputs();
    if (dut.sample !== 1'b0 || dut.comp_clk !== 1'b0 || dut.dp !== '0 || dut.dn !== '0 || code !== '0 || valid !== 1'b0)
      fail($sformatf("in reset: sample %b comp_clk %b dp %b dn %b code %b valid %b", dut.sample, dut.comp_clk, dut.dp, dut.dn, code, valid));
  endtask

  // Reset is asserted assert_ns into the fourth tracking cycle after a valid,
  // or into the cycle that compares the given bit of the present conversion.
  task automatic reset_in(int stage, real assert_ns, real hold_ns);
    if (stage == Tracking) begin
      wait (valid === 1'b1);
      repeat (3) @(posedge clk);
    end else begin
      @(negedge dut.sample);
      repeat (9 - stage) @(posedge clk);
    end
    #(assert_ns);
    if (!in_stage(stage)) fail($sformatf("reset meant for %s did not land there", stage_name(stage)));
    reset_pulse(hold_ns);
  endtask

  real levels[19] = '{0.0, -1.0, 1.0, -0.979, 0.979, -0.75, 0.75, -0.5, 0.5, -0.3, 0.3, -0.1, 0.1,
                    -0.0123, 0.0123, -0.002, 0.002, 0.4321, -0.6789};
  real offsets[3] = '{1.0, 0.5, 0.01};
  real holds[3] = '{1.0, 250.0, 2500.0};
  real assert_times[3] = '{40.0, 160.0, 230.0};
  int  stages[3] = '{Tracking, 9, 0};
  int  valids_waited = 0;

  initial begin
    string path;

    if (!$value$plusargs("kotsar_params=%s", path)) $fatal(1, "logic_bench: no +kotsar_params=FILE");
    if (!$test$plusargs("kotsar_no_noise")) $fatal(1, "logic_bench: the reference needs +kotsar_no_noise");
    set_level(0.0);

    // power-on, asserted with every flop unknown
    #1;
    reset_pulse(299.0);

    // first conversion after reset, at mid-scale
    next_valid();
    valids_waited++;

    // DC levels, both full scales and mid-scale among them
    foreach (levels[index]) begin
      convert_level(levels[index]);
      valids_waited++;
    end

    // near-Nyquist tone, bin 509 of 1024, at -0.5 dBFS of the converter's range
    tone_amplitude = gain() * vref * 10 ** (-0.5 / 20);
    tone_frequency = 509.0 / 1024.0 * 250e3;
    tone_start = $realtime;
    tone_on = 1'b1;
    repeat (24) begin
      next_valid();
      valids_waited++;
    end
    tone_on = 1'b0;

    // decisions turned over just before and just after their capture edge
    set_level(0.2345);
    for (int bit_index = 9; bit_index >= 1; bit_index--) begin
      late_decision(bit_index, -offsets[bit_index % 3]);
      next_valid();
      late_bit = -1;
      valids_waited++;
      late_decision(bit_index, offsets[(bit_index + 1) % 3]);
      next_valid();
      late_bit = -1;
      valids_waited++;
    end

    // reset while comparing, then while tracking
    reset_in(6, 185.0, 400.0);
    next_valid();
    valids_waited++;
    for (int index = 0; index < 4; index++) begin
      convert_level(levels[index + 5]);
      valids_waited++;
    end
    reset_in(Tracking, 40.0, 260.0);
    next_valid();
    valids_waited++;
    for (int index = 0; index < 4; index++) begin
      convert_level(levels[index + 9]);
      valids_waited++;
    end

    // first conversions after 1 ns, one-cycle and ten-cycle resets
    // The pulse falls at a different time of the cycle for each length, in
    // both halves of it, and each first code is followed by a later one.
    foreach (holds[length]) begin
      foreach (stages[place]) begin
        reset_in(stages[place], assert_times[(length + place) % 3], holds[length]);
        convert_level(levels[2 * (3 * length + place) + 1]);
        convert_level(levels[2 * (3 * length + place) + 2]);
        valids_waited += 2;
      end
    end

    #10;
    if (codes_checked != valids_waited)
      fail($sformatf("%0d codes checked against the reference, %0d conversions made", codes_checked, valids_waited));
    if (valids != valids_waited) fail($sformatf("%0d valid pulses, %0d expected", valids, valids_waited));
    finish();
  end

  // A controller that never ends a conversion would hang the bench.
  initial begin
    #2000000;
    fail("the bench did not finish within 2 ms");
    finish();
  end

  // With +strict a run with failures ends in $fatal, so that make stops.
  task automatic finish();
    $display("checked_codes = %0d", codes_checked);
    $display("failures = %0d", failures);
    if (failures > 0 && $test$plusargs("strict")) $fatal(1, "logic_bench: %0d failed checks", failures);
    $finish;
  endtask

endmodule
