// Self-checking testbench of trim_sar around the real-number model (+model_params=FILE)
`timescale 1ns/1ps

module trim_sar_model_tb;

  localparam real ClockNs = 200.0;

  // trim figures
  localparam real ResidualLimit = 40e-9;
  localparam real RangeLimit = 2.52e-6;
  localparam real SenseLimit = 600e-9;

  // A case that sits exactly on a threshold can end exactly on the residual limit, so the
  // check allows 1 fA of floating-point rounding on top of it.
  localparam real Rounding = 1e-15;

  // boundary and random cases
  localparam real BoundaryStep = 3e-9;
  localparam int RandomCases = 200;

  // sequence
  localparam int SettleClocks = 4;
  localparam int SlotClocks = 2;
  localparam int DoneClock = 113;

  // The ladder is settled to well under 1 pA by this clock after release, so the residual
  // read here is the trim's own.
  localparam int CaseClocks = 300;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic [6:0] code;
  logic       enable, cal, crossed, done;
  real        out_diff;
  real        ladder_out;
  logic       ladder_cmp;

  trim_sar dut (.*);

  skalder_model model (
    .clk     (clk),
    .in_diff (0.0),
    .code    (code),
    .enable  (enable),
    .cal     (cal),
    .crossed (crossed),
    .out_diff(out_diff),
    .cmp     (cmp)
  );

  // The same ladder with its DAC dumped gives the reference the ladder's own output at each
  // decision, whatever code the SAR has applied.
  skalder_model ladder (
    .clk     (clk),
    .in_diff (0.0),
    .code    (7'd0),
    .enable  (1'b0),
    .cal     (1'b0),
    .crossed (1'b0),
    .out_diff(ladder_out),
    .cmp     (ladder_cmp)
  );

  always #(ClockNs / 2) clk = ~clk;

  // offset entries, each through the ladder's DC gain
  string entries[4] = '{"offset_12", "offset_23", "offset_34", "offset_45"};
  real   gains[4];

  // results
  int    failures = 0;
  int    cases = 0;
  int    unsettled_cases = 0;
  string case_label;
  int    case_failures;
  string first_failure;

  // typed LCG, fixed seed
  longint unsigned lcg_state = 64'h5ca1_de00_0000_0061;

  function automatic real uniform(input real low, input real high);
    lcg_state = lcg_state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return low + (high - low) * real'(lcg_state >> 11) / 9007199254740992.0;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic fail(input string what);
    failures++;
    case_failures++;
    if (case_failures == 1)
      first_failure = what;
  endtask

  task automatic set_offset(input int entry, input real settled);
    foreach (entries[e]) begin
      model.set_parameter(entries[e], 0.0);
      ladder.set_parameter(entries[e], 0.0);
    end
    model.set_parameter(entries[entry], settled / gains[entry]);
    ladder.set_parameter(entries[entry], settled / gains[entry]);
  endtask

  task automatic clear_ladders();
    for (int stage = 1; stage <= 5; stage++) begin
      model.s[stage] = 0.0;
      ladder.s[stage] = 0.0;
    end
  endtask

  // DC gain of each entry, from a long run of the ladder
  task automatic measure_gains();
    foreach (gains[e])
      gains[e] = 1.0;
    foreach (entries[e]) begin
      set_offset(e, 1e-6);
      clear_ladders();
      repeat (1000) @(negedge clk);
      gains[e] = ladder_out / 1e-6;
      if (magnitude(gains[e]) < 0.5)
        $fatal(1, "trim_sar_model_tb: %s has a DC gain of %g", entries[e], gains[e]);
    end
    set_offset(0, 0.0);
  endtask

  // comparator as the model decides it, for a ladder output and a code
  function automatic logic high(input real ladder_value, input logic [6:0] trial_code,
                                input logic second, input real sense);
    real level;
    level = ladder_value + (real'(trial_code) - 63.5) * model.dac_lsb;
    return (second ? -level : level) + sense - model.sense_shift > 0.0;
  endfunction

  // comparator input for the settled offset
  function automatic real settled_input(input real settled, input logic [6:0] trial_code,
                                        input logic second, input real sense);
    real level;
    level = settled + (real'(trial_code) - 63.5) * model.dac_lsb;
    return (second ? -level : level) + sense - model.sense_shift;
  endfunction

  task automatic expect_outputs(input logic [6:0] expected_code, input logic expected_enable,
                                input logic expected_cal, input logic expected_crossed,
                                input logic expected_done, input string where);
    if (code !== expected_code || enable !== expected_enable || cal !== expected_cal ||
        crossed !== expected_crossed || done !== expected_done)
      fail($sformatf("%s: code %0d enable %b cal %b crossed %b done %b, expected %0d %b %b %b %b",
                     where, code, enable, cal, crossed, done, expected_code, expected_enable,
                     expected_cal, expected_crossed, expected_done));
  endtask

  // One trim from reset release, checked at every falling edge against a reference SAR. The
  // reference decides on the ladder output that the comparator sees, and each decision is also
  // taken on the settled offset to find the ones that the ladder's settling turned.
  task automatic run_case(input string kind, input int entry, input real settled,
                          input real sense);
    int         decision_at[12];
    int         next;
    logic [5:0] trial, search, first;
    logic [6:0] expected_code;
    logic       expected_enable, expected_cal, expected_crossed, expected_done;
    logic       pending, keep_now, actual;
    int         done_clock;
    string      turned;
    string      search_name;
    real        margin;
    real        residual;

    case_label = $sformatf("%s, %s, output offset %0.1f nA, sense offset %0.1f nA", kind,
                           entries[entry], settled * 1e9, sense * 1e9);
    case_failures = 0;
    first_failure = "";
    turned = "";

    rst_n = 1'b0;
    model.set_parameter("sense_offset", sense);
    ladder.set_parameter("sense_offset", sense);
    repeat (2) @(negedge clk);
    expect_outputs(7'd0, 1'b0, 1'b0, 1'b0, 1'b0, "in reset");

    // release with the ladder at rest and the offset arriving
    clear_ladders();
    set_offset(entry, settled);
    rst_n = 1'b1;

    // Decision d is taken on rising edge decision_at[d], from the comparator latched on the
    // falling edge just before it.
    for (int d = 0; d < 12; d++)
      decision_at[d] = dut.WaitClocks - 1 + (d / 6 + 1) * SettleClocks + (d + 1) * SlotClocks;
    if (decision_at[11] != DoneClock)
      $fatal(1, "trim_sar_model_tb: the last decision falls on clock %0d", decision_at[11]);

    expected_code = '0;
    expected_enable = 1'b0;
    expected_cal = 1'b0;
    expected_crossed = 1'b0;
    expected_done = 1'b0;
    trial = '0;
    search = '0;
    first = '0;
    pending = 1'b0;
    keep_now = 1'b0;
    next = 0;
    done_clock = -1;

    // falling edge n follows rising edge n - 1
    for (int n = 1; n <= CaseClocks; n++) begin
      @(negedge clk);

      // reference for rising edge n - 1
      if (n - 1 == dut.WaitClocks - 1) begin
        expected_enable = 1'b1;
        expected_cal = 1'b1;
        trial = 6'b100000;
        search = 6'b100000;
        expected_code = {search, 1'b0};
      end else if (pending) begin
        pending = 1'b0;
        if (!keep_now)
          search = search & ~trial;
        if (!trial[0]) begin
          trial = trial >> 1;
          search = search | trial;
          expected_code = {search, 1'b0};
        end else if (!expected_crossed) begin
          first = search;
          trial = 6'b100000;
          search = 6'b100000;
          expected_code = {search, 1'b0};
          expected_crossed = 1'b1;
        end else begin
          expected_code = 7'(first) + 7'(search) + 7'd1;
          expected_cal = 1'b0;
          expected_crossed = 1'b0;
          expected_done = 1'b1;
        end
      end

      expect_outputs(expected_code, expected_enable, expected_cal, expected_crossed,
                     expected_done, $sformatf("clock %0d", n - 1));
      if (done === 1'b1 && done_clock < 0)
        done_clock = n - 1;

      // the decision of the next rising edge
      if (next < 12 && n == decision_at[next]) begin
        actual = high(ladder_out, expected_code, expected_crossed, sense);
        margin = settled_input(settled, expected_code, expected_crossed, sense);
        keep_now = expected_crossed ? actual : !actual;
        // A case placed exactly on a threshold has no settled decision, so it is not listed.
        if (actual != (margin > 0.0) && magnitude(margin) > Rounding) begin
          search_name = expected_crossed ? "crossed" : "direct";
          turned = {turned, $sformatf(" %s bit %0d (ladder %0.2f nA from settled)", search_name,
                                      5 - next % 6, (ladder_out - settled) * 1e9)};
        end
        pending = 1'b1;
        next++;
      end
    end

    if (done_clock != DoneClock)
      fail($sformatf("done on clock %0d, expected %0d", done_clock, DoneClock));

    // residual after trim, input at zero
    residual = out_diff;
    if (magnitude(residual) > ResidualLimit + Rounding)
      fail($sformatf("residual %0.3f nA with code %0d, outside +-%0.0f nA", residual * 1e9, code,
                     ResidualLimit * 1e9));

    cases++;
    if (turned != "") begin
      unsettled_cases++;
      $display("unsettled: %s, code %0d, residual %0.2f nA:%s", case_label, code, residual * 1e9,
               turned);
    end
    if (case_failures > 0)
      $display("FAIL %s: %0d checks, first: %s", case_label, case_failures, first_failure);
  endtask

  // every decision threshold of both searches within the range that the sense offset leaves
  task automatic run_boundaries(input real sense);
    real   range, threshold;
    string search_name, side_name;
    range = RangeLimit - magnitude(sense);
    for (int second = 0; second < 2; second++) begin
      for (int search_code = 1; search_code < 64; search_code++) begin
        // settled offset at which the comparator input is zero with code 2 x search_code
        if (second == 0)
          threshold = model.sense_shift - sense - (2.0 * search_code - 63.5) * model.dac_lsb;
        else
          threshold = sense - model.sense_shift - (2.0 * search_code - 63.5) * model.dac_lsb;
        // With no sense offset the crossed thresholds fall on the direct ones.
        if (second == 1 && sense == 0.0)
          continue;
        if (magnitude(threshold) + BoundaryStep > range)
          continue;
        search_name = second ? "crossed" : "direct";
        for (int side = -1; side <= 1; side++) begin
          side_name = side < 0 ? " below" : side > 0 ? " above" : "";
          run_case($sformatf("boundary %s %0d%s", search_name, search_code, side_name), 0,
                   threshold + side * BoundaryStep, sense);
        end
      end
    end
  endtask

  initial begin
    real sense, settled;

    rst_n = 1'b0;
    measure_gains();

    // step boundaries
    run_boundaries(0.0);
    run_boundaries(-137e-9);
    run_boundaries(250e-9);

    // fixed-seed offsets across the range
    for (int c = 0; c < RandomCases; c++) begin
      sense = uniform(-SenseLimit, SenseLimit);
      settled = uniform(-(RangeLimit - magnitude(sense)), RangeLimit - magnitude(sense));
      run_case($sformatf("random %0d", c), c % 4, settled, sense);
    end

    $display("unsettled cases: %0d (decisions turned by the ladder's settling, listed above)",
             unsettled_cases);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish(0);
  end

endmodule
