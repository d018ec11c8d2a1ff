// Start-up offset trim with a six-bit successive-approximation search.
// After reset release we hold the DAC dumped for 100 clocks while the ladder settles,
// then raise enable and cal and give every bit, MSB first, a slot of 8 clocks.
// At the end of a slot cmp is sampled and the trial bit is cleared when cmp is high.
// After the last decision (clock 148) done rises, cal falls and the code is held.
module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       enable,
  output logic       cal,
  output logic       done
);

  localparam int WaitClocks = 100;
  localparam int SlotClocks = 8;

  logic [6:0] wait_count;
  logic [2:0] slot_count;
  logic [5:0] trial;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_count <= '0;
      slot_count <= '0;
      trial      <= '0;
      code       <= '0;
      enable     <= 1'b0;
      cal        <= 1'b0;
      done       <= 1'b0;
    end else if (!enable) begin
      // settling wait
      if (wait_count == 7'(WaitClocks - 1)) begin
        enable <= 1'b1;
        cal    <= 1'b1;
        trial  <= 6'b100000;
        code   <= 6'b100000;
      end else begin
        wait_count <= wait_count + 7'd1;
      end
    end else if (!done) begin
      // search
      slot_count <= slot_count + 3'd1;
      if (slot_count == 3'(SlotClocks - 1)) begin
        code  <= (cmp ? (code & ~trial) : code) | (trial >> 1);
        trial <= trial >> 1;
        if (trial[0]) begin
          done <= 1'b1;
          cal  <= 1'b0;
        end
      end
    end
  end

endmodule
