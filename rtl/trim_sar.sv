// Start-up offset trim: two six-bit successive-approximation searches, direct and crossed.
// After reset release the DAC stays dumped for 82 clocks while the ladder settles. Then cal
// rises with the DAC at mid-code, the sense load gets 4 clocks to charge, and each bit, MSB
// first, gets a 2-clock slot, once with the outputs entering the sense load direct and once
// crossed, with the same 4 clocks after the crossing. The sense load's half-step shift and its
// own offset flip with the crossing, so the final code in half units, c1 + c2 + 1, cancels both
// and leaves the residual within half a step either side. done rises on clock 113.
module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [6:0] code,
  output logic       enable,
  output logic       cal,
  output logic       crossed,
  output logic       done
);

  // A 4 sigma offset entering at si_int3 needs 82 clocks to come within 10 nA with the ladder's
  // constants 1 % below design (model/ladder_design.py --wait).
  localparam int WaitClocks = 82;
  localparam int SettleClocks = 4;
  localparam int SlotClocks = 2;

  logic [6:0] wait_count;
  logic [2:0] slot_count;
  logic [5:0] trial;
  logic [5:0] search;
  logic [5:0] first;

  // A high cmp means the output current is too positive in the direct search and too
  // negative in the crossed one.
  logic keep;
  assign keep = crossed ? cmp : !cmp;

  logic [5:0] decided;
  assign decided = keep ? search : search & ~trial;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_count <= '0;
      slot_count <= '0;
      trial      <= '0;
      search     <= '0;
      first      <= '0;
      code       <= '0;
      enable     <= 1'b0;
      cal        <= 1'b0;
      crossed    <= 1'b0;
      done       <= 1'b0;
    end else if (!enable) begin
      // settling wait
      if (wait_count == 7'(WaitClocks - 1)) begin
        enable     <= 1'b1;
        cal        <= 1'b1;
        trial      <= 6'b100000;
        search     <= 6'b100000;
        code       <= 7'b1000000;
        slot_count <= 3'(SettleClocks + SlotClocks - 1);
      end else begin
        wait_count <= wait_count + 7'd1;
      end
    end else if (!done) begin
      // searches
      // Each slot counter is loaded with its slot's length less one and decides at zero.
      if (slot_count != '0) begin
        slot_count <= slot_count - 3'd1;
      end else begin
        slot_count <= 3'(SlotClocks - 1);
        if (trial[0]) begin
          // The search runs with the half unit off, and the final code adds it.
          if (crossed) begin
            search <= decided;
            code   <= 7'(first) + 7'(decided) + 7'd1;
            done   <= 1'b1;
            cal    <= 1'b0;
            crossed <= 1'b0;
          end else begin
            first      <= decided;
            search     <= 6'b100000;
            trial      <= 6'b100000;
            code       <= 7'b1000000;
            crossed    <= 1'b1;
            slot_count <= 3'(SettleClocks + SlotClocks - 1);
          end
        end else begin
          search <= decided | (trial >> 1);
          trial  <= trial >> 1;
          code   <= {decided | (trial >> 1), 1'b0};
        end
      end
    end
  end

endmodule
