# Skalder

Skalder is a fully differential switched-current lowpass filter IP in SKY130
at 1.8 V. It recovers the pilot tones of an optical transceiver's monitor
photodiode with a five-pole 0.1 dB Chebyshev ladder of folded-cascode
current-copier integrators with a shared cascode (Zele and Allstot,
"Low-Voltage Fully Differential Switched-Current Filters", sections II and
III). The -3 dB point is 280 kHz at a 5 MHz clock. At start-up a 6-bit
current DAC, a StrongARM comparator and a SAR in SystemVerilog trim the
output offset.

```
             iref                 clk                  rst_n
              |                    |                     |
         +----v-----+       +------v------+        +-----v----+
         | bias_gen |       |  clock_gen  |        | trim_sar |  SystemVerilog, d_cosim
         +----------+       +------+------+        +--^---+---+
           bias to all             | phases       cmp |   | code, enable, cal, crossed
  inp  +-------+  +-------+  +-------+  +-------+  +--+----+  |
 ----->|si_int1|->|si_int2|->|si_int3|->|si_int4|->|si_int5|--+--[trim_dac]
  inn  |  K1   |<-|  K2   |<-|  K3   |<-|  K4   |<-|  K5   |  |
 ----->+-------+  +-------+  +-------+  +-------+  +-------+  +--[sense_load]--> outp, outn
                                                                      |
                                                                 [strongarm] --> cmp
```

## Operation

The clock (5 MHz) makes two nonoverlapping phases: p1 follows clk high and
p2 follows clk low. si_int5's output copies stay on outp and outn in both
phases, so the pins carry a held current. It moves while si_int5's second
storage device samples in p2 and is valid from the end of p2 through p1, and
every bench reads it once a clock at the end of p1 (90 ns after the rising
edge of clk). Each pin carries a 10 uA bias plus the signal.

After rst_n rises, trim_sar waits 82 clocks with the DAC units dumped, long
enough for a 4 sigma offset entering at any cell to come within 10 nA of its
settled value in the sampled design with its constants 1 % low (`make wait`). It then moves the outputs
to the sense load with the DAC at mid-code, gives the sense load 4 clocks to
charge, and searches the six bits twice, 2 clocks a bit, first with the
outputs entering the sense load direct and then crossed, with the same 4
clocks after the crossing. The sense load's own offset and its half-step
shift flip with the crossing, so the final code, c1 + c2 + 1 in half units
of 40 nA, cancels both. trim_done rises on clock 113 after reset release,
with the outputs back on the pins.

## Results

These figures come from the clean-clone `.ci/run` of commit 816fb51 (8
cores, empty HOME, 1,940 s, SIGNOFF PASS on both configurations), at
reltol 2e-4 with KLU and xtrtol 7, with the SAR verilated for d_cosim.
si_int1 is simulated as its capacitance-only extraction in every bench
that holds it (marked extracted), and every other block as its schematic
with junction areas and estimated wire loads. The model's rows come from
block simulations of the same netlists at each corner. The whole sign-off's
own table is left in `build/signoff/skalder/spec/table.md`, and
doc/datasheet.rst gives the figures with their curves.

| Row | Limit | tt | ss | ff | Netlist | State |
|---|---|---|---|---|---|---|
| gain_100k_typical | -0.5 to 0.5 dB | -0.035 dB | | | extracted si_int1 | met |
| gain_100k | -0.5 to 0.5 dB | -0.035 dB | +0.046 dB | -0.156 dB | extracted si_int1 | met |
| rejection_1m | at least 40 dB | 63.9 dB | 63.6 dB | 61.9 dB | extracted si_int1 | met |
| thd_100k | at most -40 dBc | -59.5 dBc | -58.2 dBc | -61.3 dBc | extracted si_int1 | met |
| power | at most 3.6 mW | 1.84 mW | | | extracted si_int1 | met |
| offset_trimmed | -100 to 100 nA | 12.6 nA | 12.8 nA | 12.6 nA | extracted si_int1 | met |
| offset_trimmed_mismatch | -100 to 100 nA, 8 samples | -32.1 to +29.5 nA | | | extracted si_int1 | met |
| offset_untrimmed_mismatch | printed | -393 to +762 nA | | | extracted si_int1 | printed |
| trim_clocks | at most 200 | 113.1 | 113.1 | 113.1 | extracted si_int1 | met |
| comparator_offset | -30 to 30 nA | 0 nA | 0 nA | 0 nA | schematic | met |
| comparator_offset_mismatch | -30 to 30 nA, 20 samples | 0 to 5 nA | | | schematic | met |
| settle | at most 80 ns | 66.3 ns | 66.8 ns | 68.6 ns | extracted si_int1 | met |
| settle_drawn (si_int1 configuration) | at most 80 ns | | 66.8 ns | | extracted si_int1 | met |
| cmfb_phase_margin | at least 50 deg | 89.6 deg | 91.6 deg | 87.7 deg | extracted si_int1 | met |
| headroom (1.8 V) | at least 0 mV | | 274.7 mV | | extracted si_int1 | met |
| model_cutoff | 265 to 295 kHz | 279.4 kHz | 278.0 kHz | 279.6 kHz | model, from block simulations (extracted si_int1) | met |
| model_agreement | -0.3 to 0.3 dB | -0.086 dB | -0.068 dB | -0.104 dB | model against extracted si_int1 | met |
| sar_bench | 0 failures | 0 | | | Icarus, model | met |
| sar_bench_cases | at least 100 | 1,082 | | | Icarus, model | met |
| reset_test | 0 unknown outputs | 0 | | | Icarus | met |
| flow_violations | 0 | 0 | | | OpenROAD, sky130_fd_sc_hd | met |
| flow_setup_slack | at least 0 ns | 155.1 ns (slow and fast, 5 % derate) | | | OpenROAD | met |
| flow_hold_slack | at least 0 ns | 0.24 ns (slow and fast, 5 % derate) | | | OpenROAD | met |
| dynamic_range (stretch) | at least 60 dB | 42.8 dB | 42.8 dB | 42.8 dB | extracted si_int1 | missed, printed only |
| headroom_low_supply (1.62 V, own) | at least 0 mV | | 100.9 mV | | extracted si_int1 | met |
| bias_hold (own) | -10 to 10 % | +2.6 % | -2.8 % | +5.4 % | extracted si_int1 | met |
| cm_decay (own) | at most 0.5 | 0.133 | 0.139 | 0.148 | extracted si_int1 | met |
| bias_lines (own) | -10 to 10 % | -2.8 to +1.7 % | -3.9 to +0.2 % | -2.8 to +3.3 % | schematic | met |
| bias_lines_mismatch (own) | -10 to 10 %, 8 samples | -4.4 to +9.0 % | | | schematic | met |
| decision_settle (own) | -10 to 10 nA | 0.12 nA | 0.03 nA | 0.29 nA | schematic | met |
| sense_pass_drop (own) | at most 50 mV | 0.69 mV | 5.2 mV | 0.48 mV | schematic | met |
| output_compliance (own) | at least 100 mV | 265 mV | 113 mV | 279 mV | schematic | met |
| dac_steps (own) | -10 to 10 nA | -0.8 nA | -1.2 nA | -0.6 nA | schematic | met |
| dac_steps_mismatch (own) | -10 to 10 nA, 8 samples | -9.4 to +7.7 nA | | | schematic | met |
| clock_gap (own) | at least 2 ns | 4.00 ns | 5.65 ns | 3.22 ns | schematic | met |
| clock_early (own) | at least 1 ns | 1.95 ns | 2.88 ns | 1.56 ns | schematic | met |
| trim_sequence (own) | -40 to 40 nA | 19 nA | 19 nA | 19 nA | schematic, behavioural sense path | met |
| branch_gain_si_int1 (own) | -1 to 1 % | -0.01 to +0.29 % | -0.74 to -0.34 % | +0.33 to +0.66 % | extracted si_int1, clock_gen phases | met |
| branch_gain_si_int2 (own) | -1 to 1 % | +0.03 to +0.21 % | -0.60 to -0.36 % | +0.33 to +0.47 % | schematic | met |
| branch_gain_si_int3 (own) | -1 to 1 % | +0.04 to +0.22 % | -0.61 to -0.35 % | +0.35 to +0.50 % | schematic | met |
| branch_gain_si_int4 (own) | -1 to 1 % | -0.01 to +0.25 % | -0.64 to -0.29 % | +0.31 to +0.52 % | schematic | met |
| branch_gain_si_int5 (own) | -1 to 1 % | -0.04 to +0.71 % | -0.69 to +0.05 % | +0.25 to +0.93 % | schematic, clock_gen phases | met |
| branch_sinks_si_int1 to 5 (own) | -2 to 2 % | -0.49 to -0.08 % | -0.13 to +0.47 % | -0.68 to +0.47 % | as above | met |
| model_cutoff_refit (own) | 277 to 283 kHz | 279.4 kHz | 278.0 kHz | 279.6 kHz | model | met |
| model_passband_spread (own) | at most 0.17 dB | 0.105 dB | 0.136 dB | 0.116 dB | model | met |

The three planted faults of this configuration are caught by the sign-off
run: a halved branch of si_int3 (branch_gain_si_int3, down to -49.3 %),
si_int3's second storage device typed at si_int1's width (model_cutoff,
312.3 to 314.5 kHz over the corners), and trim_sar's keep decision inverted
(sar_bench), all in the clean-clone run of 816fb51.

The pins hold the differential output within 0.1 % of full scale for pin
voltages from 0.16 to 1.01 V at tt, 0.45 to 0.90 V at ss (1.62 V, -40 C)
and 0 to 0.99 V at ff (1.98 V, 85 C), with si_int5 at full scale and
trim_dac at full trim, every unit on one pin (compliance bench). The next stage in the
benches sits at 0.64 to 0.79 V over its swing of 10 uA +- 4.09 uA a pin.

The comparator figure is the offset that the two searches leave, the mean
of two trip points on the bench's 10 nA grid, so it reads 0 or 5 nA. The
sense path's own offset, which the searches cancel, reached -710 to +490 nA
in the mismatch samples of d6a5ffb, and takes that share of the DAC's +-2.52 uA range. The
drawn si_int1 alone (`signoff/si_int1.toml`) passes Magic DRC with no
error, matches its schematic in netgen (99 devices, 27 ports) and settles in
66.7 ns at ss on its extraction, where the drawn wiring adds 2,808 fF.

The open rows and unbuilt parts, with their reasons, are listed in
`signoff/pending`. doc/failures.rst keeps each attempt at a missed limit,
doc/design_review.rst the review's findings and what covers each,
doc/crossings.rst the blocks at the crossings of the ranges, and
doc/speed.rst the simulation cost.

## Layout

si_int1 with its CMFB is drawn by `layout/si_int1.py`, a klayout.db script
that reads the devices' sizes and nets from the schematic, places the
storage pairs in common centroid (ABBAABBA, eight 13.5 um fingers a device,
because wider fingers break the latch-up rules), each trimmed branch copy in
a diffusion of its own with dummies at the ends, and routes with straight
wires on metal1 to metal4. `signoff/si_int1.toml` checks it in Magic (DRC) and netgen (LVS)
and simulates its capacitance-only extraction. Every bench that uses
si_int1, the whole circuit included, simulates the extracted cell. The cell
is 60,932 um2. `make layout-png` writes the picture below.

![si_int1 layout](doc/si_int1_layout.png)

## Tools

The project needs the `signoff` command, which runs every bench at the
corners of the specification and judges each figure. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`. It also needs
ngspice 45 with XSPICE, d_cosim and its vlnggen script, Verilator and a
C++ compiler (trim_sar is verilated for d_cosim), Icarus Verilog (the
real-number model, the SAR's benches and the reset test), GNU make, Python 3
with NumPy, a Python with the klayout module (`PYTHON_EXE`) for the
layout, and OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys
(read_slang built in) and KLayout for the trim logic's flow. Magic and
netgen are called by `signoff`. The SKY130 PDK is found under `$PDK_ROOT`.
`make plots` alone needs matplotlib, which the sign-off does not use.

## Commands

The main job runs the whole circuit at the typical corner: the start-up trim
and a 100 kHz tone, side by side. It prints the simulated time of both runs
every 15 s and ends with every figure against its limit (about 10 minutes on
8 cores, doc/speed.rst).

    make main

The start-up wait that the sampled design needs, for a 4 sigma offset
entering at each cell:

    make wait

The model's records at typical, too long for the sign-off (its full
frequency response, THD against level and the trim over 1,082 offsets,
doc/model.rst), and the datasheet's plots from them (needs matplotlib):

    make records
    make plots

trim_sar through the OpenROAD flow, outside the sign-off (doc/flow.rst):

    make flow

The tests build everything from source (the ladder design and the tone
start correction, the SAR for d_cosim), run the unit tests, run `signoff
run` on each configuration in `signoff/` with as many simulations side by
side as the CPU quota allows (`tools/cores.py`), and print the open items.
CI calls exactly this. A clean-clone run took 27 minutes on 8 cores at
a3a65c0, 32 minutes at 816fb51, 44 minutes at 12042cd on a slower day,
and 72 to 78 minutes on the slowest days seen (doc/speed.rst).

    make test

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| benches/ | ngspice decks, one a figure group, and the output measurements |
| rtl/ | trim_sar in SystemVerilog and its d_cosim wrapper |
| flow/ | trim_sar through the OpenROAD flow on sky130_fd_sc_hd (doc/flow.rst) |
| layout/ | the klayout.db script of the drawn si_int1 |
| model/ | the real-number model (`skalder_model.sv`), its parameters from block simulations and its records (doc/model.rst), the sampled-data ladder design (generates `benches/ladder_design.inc` and `benches/tone_start.inc`, and prints the start-up wait) and the integrators' sizing table |
| tools/ | the count of cores the sign-off runs on, and the main job |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet with its plots and their generator, model, flow, design review table, failures, simulation speed |
