// Self-checking testbench for trim_sar
`timescale 1ns/1ps

module trim_sar_tb;

  localparam int HalfStepNa = 40;
  localparam int ShiftNa = 40;
  localparam int RangeNa = 2520;

  // the sequence that the ladder and sense load need
  localparam int SettleClocks = 4;
  localparam int SlotClocks = 2;
  // the 31 clocks of the searches after the wait, and 3 spare
  localparam int DoneAfterWait = 34;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic [6:0] code;
  logic       enable, cal, crossed, done;
  int         offset_na;
  int         sense_na;
  int         failures = 0;
  int         cases = 0;

  trim_sar dut (.*);

  always #100 clk = ~clk;

  // output current in nA for a code in half units, 40 nA a half unit
  function automatic int level_na(input logic [6:0] c, input int offset);
    return (2 * int'(c) - 127) * (HalfStepNa / 2) + offset;
  endfunction

  // sense load and comparator
  // The crossing flips the signal, while the sense offset and the shift stay on their sides.
  function automatic logic decide(input logic [6:0] c, input logic second, input int offset,
                                  input int sense);
    int signal;
    signal = second ? -level_na(c, offset) : level_na(c, offset);
    return signal + sense - ShiftNa > 0;
  endfunction

  assign cmp = enable && cal && decide(code, crossed, offset_na, sense_na);

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL offset %0d nA, sense %0d nA: %s (code %0d enable %b cal %b crossed %b done %b at %0t)",
               offset_na, sense_na, what, code, enable, cal, crossed, done, $time);
  endtask

  task automatic expect_outputs(input logic [6:0] c, input logic e, input logic k,
                                input logic x, input logic d, input string where);
    if (code !== c || enable !== e || cal !== k || crossed !== x || done !== d)
      fail($sformatf("%s, expected code %0d enable %b cal %b crossed %b done %b",
                     where, c, e, k, x, d));
  endtask

  // one trim run from reset release, checked clock by clock against a reference SAR
  task automatic run_search(input int offset, input int sense, output logic [6:0] final_code);
    logic [5:0] trial;
    logic [5:0] search;
    logic [5:0] first;
    logic       second;
    logic [6:0] expected;
    int         decision_at[12];
    int         next;

    offset_na = offset;
    sense_na = sense;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    expect_outputs(7'd0, 1'b0, 1'b0, 1'b0, 1'b0, "in reset");
    rst_n = 1'b1;

    // settling wait, DAC dumped
    for (int n = 1; n < dut.WaitClocks; n++) begin
      @(negedge clk);
      expect_outputs(7'd0, 1'b0, 1'b0, 1'b0, 1'b0, $sformatf("wait clock %0d", n));
    end

    // Decision d is taken on rising edge decision_at[d] and shows at the next falling edge.
    for (int d = 0; d < 12; d++)
      decision_at[d] = dut.WaitClocks - 1 + (d / 6 + 1) * SettleClocks + (d + 1) * SlotClocks;

    search = 6'b100000;
    trial = 6'b100000;
    first = '0;
    second = 1'b0;
    next = 0;
    for (int n = dut.WaitClocks; n <= decision_at[11]; n++) begin
      @(negedge clk);
      if (n - 1 == decision_at[next]) begin
        if (decide({search, 1'b0}, second, offset, sense) != second)
          search = search & ~trial;
        if (trial[0]) begin
          first = search;
          search = 6'b100000;
          trial = 6'b100000;
          second = 1'b1;
        end else begin
          trial = trial >> 1;
          search = search | trial;
        end
        next++;
      end
      expect_outputs({search, 1'b0}, 1'b1, 1'b1, second, 1'b0, $sformatf("search clock %0d", n));
    end

    // final code in half units, then hold
    @(negedge clk);
    if (decide({search, 1'b0}, second, offset, sense) != second)
      search = search & ~trial;
    expected = 7'(first) + 7'(search) + 7'd1;
    expect_outputs(expected, 1'b1, 1'b0, 1'b0, 1'b1, $sformatf("after clock %0d", decision_at[11]));
    if (decision_at[11] > dut.WaitClocks + DoneAfterWait)
      fail($sformatf("done on clock %0d, after clock %0d", decision_at[11], dut.WaitClocks + DoneAfterWait));
    repeat (20) begin
      @(negedge clk);
      expect_outputs(expected, 1'b1, 1'b0, 1'b0, 1'b1, "hold");
    end
    final_code = code;
  endtask

  initial begin
    logic [6:0] final_code;
    int residual;
    static int senses[5] = '{-230, -37, 0, 21, 190};

    // asynchronous reset in the middle of a clock (outputs are unknown before it)
    #30 rst_n = 1'b0;
    #10;
    if (code !== 7'd0 || enable !== 1'b0 || cal !== 1'b0 || crossed !== 1'b0 || done !== 1'b0)
      fail("outputs not defined in reset");

    // Offsets every 5 nA hit every step boundary, within the range that the sense offset leaves.
    foreach (senses[s]) begin
      for (int offset = -(RangeNa - 80 - (senses[s] < 0 ? -senses[s] : senses[s]));
           offset <= RangeNa - 80 - (senses[s] < 0 ? -senses[s] : senses[s]); offset += 5) begin
        run_search(offset, senses[s], final_code);
        residual = level_na(final_code, offset);
        if (residual <= -HalfStepNa || residual >= HalfStepNa)
          fail($sformatf("residual %0d nA outside (-40, 40)", residual));
        cases++;
      end
    end

    // reset in the middle of the crossed search
    offset_na = 0;
    sense_na = 0;
    rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (90) @(negedge clk);
    #7 rst_n = 1'b0;
    #1 if (code !== 7'd0 || enable !== 1'b0 || cal !== 1'b0 || crossed !== 1'b0 || done !== 1'b0)
      fail("asynchronous reset during search");

    if (failures == 0) begin
      $display("PASS: %0d searches", cases);
      $finish(0);
    end else begin
      $display("FAIL: %0d failures over %0d searches", failures, cases);
      $fatal(1);
    end
  end

endmodule
