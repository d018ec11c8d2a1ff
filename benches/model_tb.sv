// Runs the real-number model for the model and tone_100k benches
// +model_params=FILE   parameters from model/model_params.py
// +response=FILE       lines "frequency_hz clocks amplitude_a": a coherent record of that many
//                      clocks after a settling lead-in, printed as "response f amplitude phase"
// +stimulus=FILE       one input sample a line (A), printed as "sample n output" a clock
`timescale 1ns/1ps

module model_tb;

  localparam real ClockNs = 200.0;
  localparam int LeadClocks = 400;

  logic clk = 1'b0;
  real  in_diff = 0.0;
  real  out_diff;
  logic cmp;

  skalder_model model (
    .clk     (clk),
    .in_diff (in_diff),
    .code    (7'd0),
    .enable  (1'b0),
    .cal     (1'b0),
    .crossed (1'b0),
    .out_diff(out_diff),
    .cmp     (cmp)
  );

  // a rising edge, the output read just after it
  task automatic tick();
    #(ClockNs / 2) clk = 1'b1;
    #1;
    #(ClockNs / 2 - 1) clk = 1'b0;
  endtask

  task automatic clear();
    for (int stage = 1; stage <= 5; stage++)
      model.s[stage] = 0.0;
  endtask

  // in-phase and quadrature parts of the output over a coherent record
  task automatic run_tone(input real frequency, input int clocks, input real amplitude);
    real phase, in_phase, quadrature, mean, magnitude, angle;
    clear();
    in_phase = 0.0;
    quadrature = 0.0;
    mean = 0.0;
    for (int n = -LeadClocks; n < clocks; n++) begin
      phase = 2.0 * 3.141592653589793 * frequency * n * ClockNs * 1e-9;
      in_diff = (frequency == 0.0) ? amplitude : amplitude * $sin(phase);
      tick();
      if (n >= 0) begin
        in_phase += out_diff * $sin(phase);
        quadrature += out_diff * $cos(phase);
        mean += out_diff;
      end
    end
    if (frequency == 0.0) begin
      magnitude = mean / clocks;
      angle = 0.0;
    end else begin
      magnitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / clocks;
      angle = $atan2(quadrature, in_phase);
    end
    $display("response %0.6e %0.9e %0.6f", frequency, magnitude / amplitude, angle);
  endtask

  initial begin
    string path, line;
    int file, count, clocks, n;
    real frequency, amplitude, value;

    if ($value$plusargs("response=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0)
        $fatal(1, "model_tb: cannot open %s", path);
      while ($fgets(line, file)) begin
        if (line.len() < 2 || line[0] == "#")
          continue;
        count = $sscanf(line, "%f %d %f", frequency, clocks, amplitude);
        if (count != 3 || clocks < 1 || amplitude == 0.0)
          $fatal(1, "model_tb: %s: bad line %s", path, line);
        run_tone(frequency, clocks, amplitude);
      end
      $fclose(file);
    end else if ($value$plusargs("stimulus=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0)
        $fatal(1, "model_tb: cannot open %s", path);
      clear();
      n = 0;
      while ($fgets(line, file)) begin
        if (line.len() < 2 || line[0] == "#")
          continue;
        if ($sscanf(line, "%f", value) != 1)
          $fatal(1, "model_tb: %s: bad line %s", path, line);
        in_diff = value;
        tick();
        $display("sample %0d %0.9e", n, out_diff);
        n++;
      end
      $fclose(file);
    end else begin
      $fatal(1, "model_tb: give +response=FILE or +stimulus=FILE");
    end
    $display("done");
    $finish;
  end

endmodule
