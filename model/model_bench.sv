// Model testbench: trim task, then a coherent tone or a stimulus file
`timescale 1ns / 1ps

module model_bench;

  real        vinp = 0.5;
  real        vinn = 0.5;
  real        vref = 1.0;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [4:0] trim = 5'd16;
  logic [9:0] code;
  logic       valid;

  kotsar dut (.vinp, .vinn, .vref, .clk, .rst_n, .trim, .code, .valid);

  `include "kotsar_trim.sv"

  // clock and reset as in the transistor decks
  always begin
    #125 clk = 1'b1;
    #125 clk = 1'b0;
  end

  initial #300 rst_n = 1'b1;

  // stimulus
  // A file holds one "time_ns vinp vinn" point a line, taken as straight
  // segments. A tone is given by its differential amplitude and bin.
  real    points_ns[$];
  real    points_p[$];
  real    points_n[$];
  int     mode;
  real    amplitude, frequency, tone_start;
  localparam int ModeShorted = 0, ModeFile = 1, ModeTone = 2;

  task automatic read_stimulus(string path);
    int    file, count;
    string line;
    real   time_ns, level_p, level_n;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_bench: cannot open %s", path);
    while ($fgets(line, file)) begin
      count = $sscanf(line, "%f %f %f", time_ns, level_p, level_n);
      if (count > 0) begin
        if (count != 3) $fatal(1, "model_bench: %s: cannot read the line %s", path, line);
        if (points_ns.size() > 0 && time_ns <= points_ns[$])
          $fatal(1, "model_bench: %s: time goes back at %f", path, time_ns);
        points_ns.push_back(time_ns);
        points_p.push_back(level_p);
        points_n.push_back(level_n);
      end
    end
    $fclose(file);
    if (points_ns.size() < 2) $fatal(1, "model_bench: %s holds fewer than two points", path);
  endtask

  // A file is followed every nanosecond, since its pin voltages are read at
  // the sampling edge. The tone is computed every 10 ns to keep a long record
  // quick, which shifts each sampling instant by the same amount.
  int  cursor = 0;
  real drive_ns = 10.0;

  always begin : drive
    real now, fraction;
    #(drive_ns);
    now = $realtime;
    if (mode == ModeTone) begin
      vinp = vref / 2 + amplitude / 2 * $sin(2.0 * 3.14159265358979 * frequency * (now - tone_start) * 1e-9);
      vinn = vref - vinp;
    end else if (mode == ModeFile) begin
      while (cursor < points_ns.size() - 2 && points_ns[cursor + 1] <= now) cursor++;
      if (now <= points_ns[0]) begin
        vinp = points_p[0];
        vinn = points_n[0];
      end else if (now >= points_ns[$]) begin
        vinp = points_p[$];
        vinn = points_n[$];
      end else begin
        fraction = (now - points_ns[cursor]) / (points_ns[cursor + 1] - points_ns[cursor]);
        vinp = points_p[cursor] + fraction * (points_p[cursor + 1] - points_p[cursor]);
        vinn = points_n[cursor] + fraction * (points_n[cursor + 1] - points_n[cursor]);
      end
    end
  end

  // codes
  // Each code is written with the moment its input was sampled and the
  // input difference then.
  int  codes_file;
  real sampled_ns, sampled_difference;

  always @(negedge dut.sample) begin
    sampled_ns = $realtime;
    sampled_difference = vinp - vinn;
  end

  initial begin
    string path;
    int    conversions;
    logic [4:0] word;
    logic [9:0] left;

    mode = ModeShorted;
    if (!$value$plusargs("codes=%s", path)) $fatal(1, "model_bench: no +codes=FILE");
    codes_file = $fopen(path, "w");
    if (codes_file == 0) $fatal(1, "model_bench: cannot write %s", path);
    if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "model_bench: no +conversions=N");

    @(posedge rst_n);
    if ($test$plusargs("trim_task")) begin
      kotsar_trim(word, left);
      $display("trim_word = %0d", word);
      $display("trim_code = %0d", left);
    end else if (!$value$plusargs("trim=%d", word)) begin
      word = 5'd16;
    end
    trim = word;

    if ($value$plusargs("stimulus=%s", path)) begin
      read_stimulus(path);
      drive_ns = 1.0;
      mode = ModeFile;
    end else if ($value$plusargs("tone_amplitude=%f", amplitude)) begin
      if (!$value$plusargs("tone_frequency=%f", frequency)) $fatal(1, "model_bench: no +tone_frequency=HZ");
      // A slow tone for a long record may be computed less often. The step
      // must divide the 4 us conversion so every sample is shifted alike.
      if ($value$plusargs("tone_step_ns=%f", drive_ns))
        if (drive_ns <= 0.0 || 4000.0 / drive_ns != $floor(4000.0 / drive_ns))
          $fatal(1, "model_bench: +tone_step_ns=%f does not divide the 4000 ns conversion", drive_ns);
      @(posedge valid);
      tone_start = $realtime;
      mode = ModeTone;
    end

    repeat (conversions) begin
      @(posedge valid);
      #1 $fdisplay(codes_file, "%.3f %.9f %0d", sampled_ns, sampled_difference, code);
    end
    $fclose(codes_file);
    $finish;
  end

endmodule
