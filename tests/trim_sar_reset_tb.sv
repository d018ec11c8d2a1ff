// Reset testbench of trim_sar: no output bit may be X or Z from the first edge in reset on
`timescale 1ns/1ps

module trim_sar_reset_tb;

  localparam real ClockNs = 200.0;
  localparam int PowerUpClocks = 5;
  localparam int ResetClocks = 4;
  localparam int RunClocks = 300;
  localparam int OutputBits = 11;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic [6:0] code;
  logic       enable, cal, crossed, done;
  logic       checking = 1'b0;
  logic [OutputBits-1:0] unknown = '0;
  int         edges = 0;

  trim_sar dut (.*);

  always #(ClockNs / 2) clk = ~clk;

  // random comparator, fixed seed, changed away from the rising edge
  int unsigned lcg_state = 32'h0000_5eed;

  always @(negedge clk) begin
    lcg_state = lcg_state * 32'd1664525 + 32'd1013904223;
    cmp <= lcg_state[31];
  end

  // every edge, after the logic has settled on it
  always @(clk) begin
    logic [OutputBits-1:0] sampled;
    if (checking) begin
      #1;
      sampled = {done, crossed, cal, enable, code};
      for (int bit_index = 0; bit_index < OutputBits; bit_index++)
        if ($isunknown(sampled[bit_index]))
          unknown[bit_index] = 1'b1;
      edges++;
    end
  end

  task automatic release_after(input int clocks);
    repeat (clocks) @(negedge clk);
    #13 rst_n = 1'b1;
  endtask

  initial begin
    // power-up with reset unknown and the clock running
    rst_n = 1'bx;
    repeat (PowerUpClocks) @(posedge clk);
    #37 rst_n = 1'b0;
    checking = 1'b1;

    // release, run through the trim and past done
    release_after(ResetClocks);
    repeat (RunClocks) @(posedge clk);

    // reset again in the middle of a search, off the clock edges
    #41 rst_n = 1'b0;
    release_after(ResetClocks);
    repeat (80) @(posedge clk);
    #59 rst_n = 1'b0;
    release_after(ResetClocks);
    repeat (RunClocks) @(posedge clk);

    checking = 1'b0;
    #(ClockNs);
    if (edges < 2 * RunClocks)
      $fatal(1, "trim_sar_reset_tb: only %0d edges checked", edges);
    if (unknown != '0)
      $display("unknown bits (done crossed cal enable code[6:0]): %b", unknown);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
