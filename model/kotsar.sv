// Real-number model of the kotsar converter for chip simulation.
//
// The controller's RTL runs inside unchanged, so the model makes the macro's
// own sequence. Each top plate tracks its input through the sampler's
// on-resistance and is held, with the sampler's measured bend, when sample
// falls. In every comparison a top plate sits at its held value less vref
// times the switched capacitance over that side's total, and the comparator
// decides on the difference against its trimmed offset at the present common
// mode plus a Gaussian noise draw. While held, each plate drifts with the off
// switch's leakage and follows the moving input through its drain-source
// capacitance. Every number comes from a parameter file written by the block
// runs (+kotsar_params=FILE). +kotsar_seed=N seeds the noise and
// +kotsar_no_noise leaves it out, +kotsar_source_ohm=R adds the driver's
// source resistance to the switch and +kotsar_sample_delay_ns=T delays the
// opening by the clock-to-sample delay of the controller that drives the
// macro.
`timescale 1ns / 1ps

module kotsar (
  input  real        vinp,
  input  real        vinn,
  input  real        vref,
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] trim,
  output logic [9:0] code,
  output logic       valid
);

  localparam int  Bits = 9;
  localparam int  Points = 11;
  localparam int  PlatePoints = 29;
  localparam real StepNs = 20.0;

  // controller
  logic       sample;
  logic       comp_clk;
  logic       comp_p;
  logic [8:0] dp;
  logic [8:0] dn;

  kotsar_ctrl ctrl (
    .clk, .rst_n, .comp_p, .comp_n(~comp_p), .sample, .comp_clk,
    .dp, .dn, .code, .valid
  );

  // parameters from the block runs
  real c_p[Bits];
  real c_n[Bits];
  real c_dummy_p, c_dummy_n;
  real cp_p, cp_n;
  real ron[Points];
  real bend[4];
  real leak[PlatePoints][Points];
  real cds;
  real offset_mv[3];
  real step_mv[3];
  real noise_uv;
  real aperture_ns;
  real source_ohm;
  real sample_delay_ns;
  int  seed;
  bit  noiseless;

  real ctop_p, ctop_n;

  // Icarus reads an underscore as a digit separator in %d, so the names are
  // split by hand.
  function automatic int number_at(string name, int start);
    int    stop = start;
    string digits;
    while (stop < name.len() && name[stop] >= 8'h30 && name[stop] <= 8'h39) stop++;
    if (stop == start) return -1;
    digits = name.substr(start, stop - 1);
    return digits.atoi();
  endfunction

  // The leakage table's plate axis runs every 10 mV to 0.2 V, then every 0.1 V.
  function automatic real plate_volts(int index);
    return index < 20 ? 0.01 * index : 0.1 * (index - 18);
  endfunction

  function automatic int plate_index(int millivolts);
    if (millivolts >= 0 && millivolts < 200 && millivolts % 10 == 0) return millivolts / 10;
    if (millivolts >= 200 && millivolts <= 1000 && millivolts % 100 == 0) return 18 + millivolts / 100;
    return -1;
  endfunction

  function automatic void set_parameter(string name, real value);
    int index, other, split;
    if (name.len() > 4 && name.substr(0, 3) == "c_p_" && name.substr(name.len() - 3, name.len() - 1) == "_ff") begin
      index = number_at(name, 4);
      if (index >= 0 && index < Bits) c_p[index] = value * 1e-15;
    end else if (name.len() > 4 && name.substr(0, 3) == "c_n_" && name.substr(name.len() - 3, name.len() - 1) == "_ff") begin
      index = number_at(name, 4);
      if (index >= 0 && index < Bits) c_n[index] = value * 1e-15;
    end else if (name.len() > 4 && name.substr(0, 3) == "ron_") begin
      index = number_at(name, 4);
      if (index >= 0 && index < Points) ron[index] = value;
    end else if (name.len() > 5 && name.substr(0, 4) == "bend_") begin
      index = number_at(name, 5);
      if (index >= 0 && index < 4) bend[index] = value;
    end else if (name.len() > 5 && name.substr(0, 4) == "leak_") begin
      index = plate_index(number_at(name, 5));
      split = 5;
      while (split < name.len() && name[split] != "_") split++;
      other = number_at(name, split + 1);
      if (index >= 0 && other >= 0 && other < Points) leak[index][other] = value;
    end
    if (name == "c_p_dummy_ff") c_dummy_p = value * 1e-15;
    else if (name == "c_n_dummy_ff") c_dummy_n = value * 1e-15;
    else if (name == "cp_p_ff") cp_p = value * 1e-15;
    else if (name == "cp_n_ff") cp_n = value * 1e-15;
    else if (name == "cds_ff") cds = value * 1e-15;
    else if (name == "offset_mv_cm0") offset_mv[0] = value;
    else if (name == "offset_mv_cm250") offset_mv[1] = value;
    else if (name == "offset_mv_cm500") offset_mv[2] = value;
    else if (name == "step_mv_cm0") step_mv[0] = value;
    else if (name == "step_mv_cm250") step_mv[1] = value;
    else if (name == "step_mv_cm500") step_mv[2] = value;
    else if (name == "noise_uv_rms") noise_uv = value;
    else if (name == "aperture_ns") aperture_ns = value;
  endfunction

  // Every parameter the model uses must be in the file, so a short file stops
  // the run instead of converting with zeros.
  initial begin
    string path, line, name;
    int    file, count;
    real   value;

    if (!$value$plusargs("kotsar_params=%s", path)) $fatal(1, "kotsar: no +kotsar_params=FILE");
    if (!$value$plusargs("kotsar_seed=%d", seed)) seed = 1;
    noiseless = $test$plusargs("kotsar_no_noise");
    if (!$value$plusargs("kotsar_source_ohm=%f", source_ohm)) source_ohm = 0.0;
    if (!$value$plusargs("kotsar_sample_delay_ns=%f", sample_delay_ns)) sample_delay_ns = 0.0;
    for (int k = 0; k < Bits; k++) begin
      c_p[k] = -1.0;
      c_n[k] = -1.0;
    end
    c_dummy_p = -1.0; c_dummy_n = -1.0; cp_p = -1.0; cp_n = -1.0; cds = -1.0; noise_uv = -1.0;
    aperture_ns = 1e9;
    foreach (ron[k]) ron[k] = -1.0;
    foreach (bend[k]) bend[k] = 1e9;
    foreach (offset_mv[k]) offset_mv[k] = 1e9;
    foreach (step_mv[k]) step_mv[k] = -1.0;
    foreach (leak[t, i]) leak[t][i] = 1e9;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "kotsar: cannot open %s", path);
    while ($fgets(line, file)) begin
      count = $sscanf(line, "%s %f", name, value);
      if (count > 0 && name.substr(0, 0) != "#") begin
        if (count != 2) $fatal(1, "kotsar: %s: cannot read the line %s", path, line);
        set_parameter(name, value);
      end
    end
    $fclose(file);

    for (int k = 0; k < Bits; k++)
      if (c_p[k] < 0.0 || c_n[k] < 0.0) $fatal(1, "kotsar: %s has no capacitance of bit %0d", path, k);
    if (c_dummy_p <= 0.0 || c_dummy_n <= 0.0 || cp_p < 0.0 || cp_n < 0.0 || cds < 0.0)
      $fatal(1, "kotsar: %s lacks a dummy, parasitic or drain-source capacitance", path);
    foreach (ron[k]) if (ron[k] <= 0.0) $fatal(1, "kotsar: %s has no on-resistance at point %0d", path, k);
    foreach (bend[k]) if (bend[k] == 1e9) $fatal(1, "kotsar: %s has no bend term %0d", path, k);
    foreach (leak[t, i]) if (leak[t][i] == 1e9) $fatal(1, "kotsar: %s has no leakage at %0d, %0d", path, t, i);
    foreach (offset_mv[k]) if (offset_mv[k] == 1e9 || step_mv[k] <= 0.0)
      $fatal(1, "kotsar: %s lacks the comparator at common mode %0d", path, k);
    if (noise_uv < 0.0) $fatal(1, "kotsar: %s has no noise figure", path);
    if (aperture_ns == 1e9) $fatal(1, "kotsar: %s has no aperture delay", path);
    if (aperture_ns + sample_delay_ns < -5.0 || aperture_ns + sample_delay_ns > 50.0)
      $fatal(1, "kotsar: an aperture of %f ns is outside -5 to 50 ns", aperture_ns + sample_delay_ns);

    ctop_p = c_dummy_p + cp_p;
    ctop_n = c_dummy_n + cp_n;
    for (int k = 0; k < Bits; k++) begin
      ctop_p += c_p[k];
      ctop_n += c_n[k];
    end
  end

  // table look-ups, the input axis and on-resistance 0.1 V apart, held at the ends
  function automatic real place(real volts);
    real position = volts / 0.1;
    if (position < 0.0) return 0.0;
    if (position > Points - 1) return Points - 1;
    return position;
  endfunction

  function automatic int segment(real volts);
    int index = $rtoi(place(volts));
    return index > Points - 2 ? Points - 2 : index;
  endfunction

  function automatic real on_resistance(real volts);
    int  index = segment(volts);
    real fraction = place(volts) - index;
    return ron[index] + fraction * (ron[index + 1] - ron[index]);
  endfunction

  // The off current falls by e every 40 mV or so as the plate rises from 0 V,
  // so it is interpolated in log current along the plate axis wherever both
  // points carry the same sign. A linear read of a 0.1 V grid overstated it
  // by up to 2.3 times where the late bits are held.
  function automatic real along_plate(real first, real second, real fraction);
    if (first * second > 0.0) return first * $pow(second / first, fraction);
    return first + fraction * (second - first);
  endfunction

  function automatic real leakage(real top, real input_volts);
    int  t = 0;
    int  i = segment(input_volts);
    real ft, fi, low, high;
    while (t < PlatePoints - 2 && top >= plate_volts(t + 1)) t++;
    ft = (top - plate_volts(t)) / (plate_volts(t + 1) - plate_volts(t));
    ft = ft < 0.0 ? 0.0 : (ft > 1.0 ? 1.0 : ft);
    fi = place(input_volts) - i;
    low = along_plate(leak[t][i], leak[t + 1][i], ft);
    high = along_plate(leak[t][i + 1], leak[t + 1][i + 1], ft);
    return low + fi * (high - low);
  endfunction

  function automatic real bent(real difference);
    return bend[0] + difference * (bend[1] + difference * (bend[2] + difference * bend[3]));
  endfunction

  function automatic real at_common_mode(bit step, real common_mode);
    real low, middle, high;
    low = step ? step_mv[0] : offset_mv[0];
    middle = step ? step_mv[1] : offset_mv[1];
    high = step ? step_mv[2] : offset_mv[2];
    if (common_mode <= 0.0) return low;
    if (common_mode >= 0.5) return high;
    if (common_mode < 0.25) return low + common_mode / 0.25 * (middle - low);
    return middle + (common_mode - 0.25) / 0.25 * (high - middle);
  endfunction

  // top plates
  // held_p and held_n are the plates with every bottom plate at vref. The DAC
  // term is added where a plate is read, so it follows dp and dn at once.
  real held_p = 0.5, held_n = 0.5;
  bit  tracking = 1'b0;
  real last_vinp, last_vinn;

  // switched part of each plate, in volts below the held value
  real dac_p = 0.0, dac_n = 0.0;

  always @(dp or dn or vref) begin : dac
    real sum_p, sum_n;
    sum_p = 0.0;
    sum_n = 0.0;
    for (int k = 0; k < Bits; k++) begin
      if (dp[k]) sum_p += c_p[k];
      if (dn[k]) sum_n += c_n[k];
    end
    dac_p = vref * sum_p / ctop_p;
    dac_n = vref * sum_n / ctop_n;
  end

  function automatic real top_p();
    return held_p - dac_p;
  endfunction

  function automatic real top_n();
    return held_n - dac_n;
  endfunction

  // One step of a first-order lag, exact for an input that moves linearly
  // over the step.
  function automatic real tracked(real plate, real from_volts, real to_volts, real tau, real seconds);
    real slope = (to_volts - from_volts) / seconds;
    real decay = $exp(-seconds / tau);
    return to_volts - slope * tau + (plate - from_volts + slope * tau) * decay;
  endfunction

  // tracking and hold
  // The plates are brought up to the present time at every step and at each
  // sampling edge, with the input taken as moving linearly since the last
  // update. The steps are 2 ns off the clock edges to avoid races with them.
  real last_ns = 0.0;

  task automatic advance();
    real seconds, tau_p, tau_n;
    seconds = ($realtime - last_ns) * 1e-9;
    if (seconds > 0.0) begin
      if (tracking) begin
        tau_p = (source_ohm + on_resistance(vinp)) * ctop_p;
        tau_n = (source_ohm + on_resistance(vinn)) * ctop_n;
        held_p = tracked(held_p, last_vinp, vinp, tau_p, seconds);
        held_n = tracked(held_n, last_vinn, vinn, tau_n, seconds);
      end else begin
        held_p += leakage(top_p(), vinp) * seconds / ctop_p + cds / ctop_p * (vinp - last_vinp);
        held_n += leakage(top_n(), vinn) * seconds / ctop_n + cds / ctop_n * (vinn - last_vinn);
      end
      last_vinp = vinp;
      last_vinn = vinn;
      last_ns = $realtime;
    end
  endtask

  initial begin
    last_vinp = vinp;
    last_vinn = vinn;
    #2;
    forever begin
      advance();
      #(StepNs);
    end
  end

  // sampling edges
  // The switch opens aperture_ns after the sample pin falls, plus the delay
  // from the clock edge to that pin that a bench may give. The measured bend
  // is the sampled difference against the input difference, so its error is
  // shared equally by both plates.
  always @(posedge sample) begin
    advance();
    tracking = 1'b1;
  end

  // An opening that the block runs place before the pin's edge is taken at
  // the edge, because the model cannot look back.
  always @(negedge sample) begin : hold
    real difference, error;
    if (aperture_ns + sample_delay_ns > 0.0) #(aperture_ns + sample_delay_ns);
    advance();
    tracking = 1'b0;
    difference = held_p - held_n;
    error = bent(difference) - difference;
    held_p += error / 2;
    held_n -= error / 2;
  end

  // comparator
  // The decision is taken as the comparator clock rises and held by the SR
  // latch until the next one. comp_p is high when topp is above topn by more
  // than the trip point.
  real last_trip_mv, last_noise_mv, last_difference_mv;

  always @(posedge comp_clk) begin : decide
    real common_mode, trip_mv, noise_mv;
    common_mode = (top_p() + top_n()) / 2;
    trip_mv = at_common_mode(0, common_mode) + (real'(trim) - 15.5) * at_common_mode(1, common_mode);
    noise_mv = noiseless ? 0.0 : noise_uv * 1e-3 * $dist_normal(seed, 0, 1000000) / 1.0e6;
    last_difference_mv = (top_p() - top_n()) * 1e3;
    last_trip_mv = trip_mv;
    last_noise_mv = noise_mv;
    comp_p <= last_difference_mv + noise_mv > trip_mv;
  end

  initial comp_p = 1'b0;

endmodule
