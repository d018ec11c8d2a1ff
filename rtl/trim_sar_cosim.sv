// Vector wrapper of trim_sar for ngspice d_cosim
`timescale 1ns/1ps

module trim_sar_cosim (
  input  logic [2:0] in,
  output logic [10:0] out
);

  trim_sar sar (
    .clk     (in[0]),
    .rst_n   (in[1]),
    .cmp     (in[2]),
    .code    (out[6:0]),
    .enable  (out[7]),
    .cal     (out[8]),
    .crossed (out[9]),
    .done    (out[10])
  );

endmodule
