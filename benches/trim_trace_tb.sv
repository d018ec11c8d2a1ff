// One start-up trim of trim_sar around the model, printed clock by clock for the datasheet
// +model_params=FILE  +offset_na=N (at si_int1's branch)  +sense_na=N (sense path offset)
`timescale 1ns/1ps

module trim_trace_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic [6:0] code;
  logic       enable, cal, crossed, done;
  real        out_diff;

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

  trim_sar sar (.*);

  always #100 clk = ~clk;

  initial begin
    real offset_na, sense_na;
    if (!$value$plusargs("offset_na=%f", offset_na) || !$value$plusargs("sense_na=%f", sense_na))
      $fatal(1, "trim_trace_tb: give +offset_na=N and +sense_na=N");

    // The offset enters at si_int1's branch to si_int2, where the ladder settles slowest.
    model.set_parameter("offset_12", offset_na * 1e-9);
    model.set_parameter("sense_offset", sense_na * 1e-9);

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    for (int n = 0; n < 120; n++) begin
      @(negedge clk);
      $display("clock %0d %0.4f %0d %b %b %b", n, out_diff * 1e9, code, cal, crossed, done);
    end
    $display("done");
    $finish;
  end

endmodule
