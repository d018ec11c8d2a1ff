// Self-checking testbench for trim_sar
`timescale 1ns/1ps

module trim_sar_tb;

  localparam int StepNa = 40;
  localparam int TripNa = 40;
  localparam int RangeNa = 2480;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic [5:0] code;
  logic       enable, cal, done;
  int         offset_na;
  int         failures = 0;
  int         cases = 0;

  trim_sar dut (.*);

  always #100 clk = ~clk;

  // comparator model
  function automatic int level_na(input logic [5:0] c, input int offset);
    return (2 * int'(c) - 63) * StepNa + offset;
  endfunction

  assign cmp = enable && (level_na(code, offset_na) >= TripNa);

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL offset %0d nA: %s (code %b enable %b cal %b done %b at %0t)",
               offset_na, what, code, enable, cal, done, $time);
  endtask

  task automatic expect_outputs(input logic [5:0] c, input logic e, input logic k,
                                input logic d, input string where);
    if (code !== c || enable !== e || cal !== k || done !== d)
      fail($sformatf("%s, expected code %b enable %b cal %b done %b", where, c, e, k, d));
  endtask

  // one trim run from reset release
  task automatic run_search(input int offset, output logic [5:0] final_code);
    logic [5:0] trial;
    logic [5:0] expected;

    offset_na = offset;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    expect_outputs(6'd0, 1'b0, 1'b0, 1'b0, "in reset");
    rst_n = 1'b1;

    // settling wait
    for (int n = 1; n <= 99; n++) begin
      @(negedge clk);
      expect_outputs(6'd0, 1'b0, 1'b0, 1'b0, $sformatf("wait clock %0d", n));
    end

    // search, checked against a reference SAR
    expected = 6'b100000;
    trial = 6'b100000;
    for (int n = 100; n <= 148; n++) begin
      @(negedge clk);
      if (n > 100 && (n - 100) % 8 == 0) begin
        if (level_na(expected, offset) >= TripNa)
          expected = expected & ~trial;
        trial = trial >> 1;
        expected = expected | trial;
      end
      if (n < 148)
        expect_outputs(expected, 1'b1, 1'b1, 1'b0, $sformatf("search clock %0d", n));
      else
        expect_outputs(expected, 1'b1, 1'b0, 1'b1, "clock 148");
    end

    // hold
    repeat (20) begin
      @(negedge clk);
      expect_outputs(expected, 1'b1, 1'b0, 1'b1, "hold");
    end
    final_code = code;
  endtask

  initial begin
    logic [5:0] final_code;
    int residual;

    // asynchronous reset in the middle of a clock (outputs are unknown before it)
    #30 rst_n = 1'b0;
    #10;
    if (code !== 6'd0 || enable !== 1'b0 || cal !== 1'b0 || done !== 1'b0)
      fail("outputs not defined in reset");

    // offsets every 5 nA, so every step boundary (multiples of 80 nA) is hit
    for (int offset = -RangeNa; offset <= RangeNa; offset += 5) begin
      run_search(offset, final_code);
      residual = level_na(final_code, offset);
      if (residual < -StepNa || residual >= StepNa)
        fail($sformatf("residual %0d nA outside [-40, 40)", residual));
      cases++;
    end

    // reset in the middle of a search
    offset_na = 0;
    rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (120) @(negedge clk);
    #7 rst_n = 1'b0;
    #1 if (code !== 6'd0 || enable !== 1'b0 || cal !== 1'b0 || done !== 1'b0)
      fail("asynchronous reset during search");

    if (failures == 0) begin
      $display("PASS: %0d offsets", cases);
      $finish(0);
    end else begin
      $display("FAIL: %0d failures over %0d offsets", failures, cases);
      $fatal(1);
    end
  end

endmodule
