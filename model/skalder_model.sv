// Real-number model of Skalder: the five integrators as a per-clock recurrence, with the
// trim DAC, sense load and comparator around them. Each cell holds its stored current s (input
// referred) and sends K s down every output branch, so each integrator is K z^-1/2 / (1 - z^-1)
// and si_int1 and si_int5 carry their crossed z^-1 terminations. Odd cells update on phase 1
// from the held even states, even cells on phase 2 from the new odd ones, once a rising clk.
// The transistors' departures enter as terms of their own, with values from block simulations
// at the corner (model/model_params.py): the copy error of finite gm/gds on each branch, the
// stored current lost a clock, the settling error left at the end of a phase, compression of
// the stored current near its bias, and offset.
`timescale 1ns/1ps

module skalder_model (
  input  logic       clk,
  input  real        in_diff,
  input  logic [6:0] code,
  input  logic       enable,
  input  logic       cal,
  input  logic       crossed,
  output real        out_diff,
  output logic       cmp
);

  // design constants (benches/ladder_design.inc)
  real k [1:5];

  // copy error of each branch, by source and destination cell (6 is the pins), named
  // copy_error_12 and so on
  real copy_error [1:5][1:6];

  // offset of each branch, A
  real offset [1:5][1:6];

  // per cell: stored current lost a clock, settling error, compression (1/A^2)
  real leak [1:5];
  real settle_error [1:5];
  real compression [1:5];

  // trim path, A
  real dac_lsb;
  real sense_offset;
  real sense_shift;

  // 5 k, 11 branches each with copy error and offset, 3 a cell, 3 of the trim path
  localparam int ParameterCount = 5 + 2 * 11 + 3 * 5 + 3;

  // stored currents
  real s [1:5];

  // loaded flag
  bit  ready = 1'b0;

  function automatic real compressed(input int stage);
    return s[stage] * (1.0 - compression[stage] * s[stage] * s[stage]);
  endfunction

  // branch current from cell 'from' into cell 'to' (6 is the output pair)
  function automatic real branch(input int from, input int to);
    real gain;
    gain = (to == 6) ? 2.0 * k[from] : k[from];
    return gain * (1.0 - copy_error[from][to]) * compressed(from) + offset[from][to];
  endfunction

  // one cell's update from the sum of its branch inputs
  function automatic real integrate(input int stage, input real inputs);
    return s[stage] + (1.0 - settle_error[stage]) * (inputs - leak[stage] * s[stage]);
  endfunction

  // trim DAC, code in half units, units dumped while disabled
  function automatic real dac_current();
    return enable ? (real'(code) - 63.5) * dac_lsb : 0.0;
  endfunction

  task automatic set_parameter(input string name, input real value);
    int from, pair;
    // Branches are named by two digits, source then destination (copy_error_12). Icarus
    // reads an underscore inside a number, so the digits are not separated.
    if ($sscanf(name, "k_%d", from) == 1 && name.len() == 3)
      k[from] = value;
    else if ($sscanf(name, "copy_error_%d", pair) == 1 && name.len() == 13)
      copy_error[pair / 10][pair % 10] = value;
    else if ($sscanf(name, "offset_%d", pair) == 1 && name.len() == 9)
      offset[pair / 10][pair % 10] = value;
    else if ($sscanf(name, "leak_%d", from) == 1)
      leak[from] = value;
    else if ($sscanf(name, "settle_error_%d", from) == 1)
      settle_error[from] = value;
    else if ($sscanf(name, "compression_%d", from) == 1)
      compression[from] = value;
    else if (name == "dac_lsb")
      dac_lsb = value;
    else if (name == "sense_offset")
      sense_offset = value;
    else if (name == "sense_shift")
      sense_shift = value;
    else
      $fatal(1, "skalder_model: unknown parameter %s", name);
  endtask

  // Every parameter must be given: a file that leaves one out stops the run, because a
  // silent zero would read as an ideal cell.
  task automatic load_parameters(input string path);
    int file, count, line_number;
    string name, line;
    real value;
    int given;
    given = 0;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "skalder_model: cannot open %s", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      if (line.len() < 2 || line[0] == "#")
        continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2)
        $fatal(1, "skalder_model: %s:%0d: expected a name and a number", path, line_number);
      set_parameter(name, value);
      given++;
    end
    $fclose(file);
    if (given != ParameterCount)
      $fatal(1, "skalder_model: %s gives %0d parameters, expected %0d", path, given, ParameterCount);
    ready = 1'b1;
  endtask

  initial begin
    string path;
    for (int stage = 1; stage <= 5; stage++)
      s[stage] = 0.0;
    out_diff = 0.0;
    cmp = 1'b0;
    if ($value$plusargs("model_params=%s", path))
      load_parameters(path);
  end

  // one clock of the ladder
  always @(posedge clk) begin
    real u;
    if (!ready)
      $fatal(1, "skalder_model: clocked before its parameters were loaded (+model_params=FILE)");
    u = in_diff;

    // phase 1: odd cells from the held even states
    s[1] = integrate(1, u - branch(1, 1) - branch(2, 1));
    s[3] = integrate(3, branch(2, 3) - branch(4, 3));
    s[5] = integrate(5, branch(4, 5) - branch(5, 5));

    // phase 2: even cells from the new odd states
    s[2] = integrate(2, branch(1, 2) - branch(3, 2));
    s[4] = integrate(4, branch(3, 4) - branch(5, 4));

    out_diff = branch(5, 6) + dac_current();
  end

  // sense load and comparator, decided at the end of the valid phase
  // The crossing flips the signal, while the sense offset and the shift stay on their sides.
  always @(negedge clk) begin
    real signal;
    signal = crossed ? -out_diff : out_diff;
    cmp <= cal && (signal + sense_offset - sense_shift > 0.0);
  end

endmodule
