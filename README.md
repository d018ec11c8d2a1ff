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

After rst_n rises, trim_sar waits 100 clocks with the DAC units dumped.
It then moves the outputs to the sense load and searches the six bits
twice, 4 clocks a bit, first with the outputs entering the sense load direct
and then crossed. The sense load's own offset and its half-step shift flip
with the crossing, so the final code, c1 + c2 + 1 in half units of 40 nA,
cancels both. trim_done rises at clock 148 with the outputs back on the
pins.

## Results

These figures come from the full sign-off (`make test`, 46 minutes on 8
cores) on a clean clone of commit a5cb5d1, at reltol 2e-4. All are
schematic figures with junction areas and estimated wire loads. Nothing is
extracted yet, and the model is not built. The whole sign-off's own table is
left in `build/signoff/skalder/spec/table.md` by `make test`.

| Row | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| gain_100k_typical | -0.5 to 0.5 dB | -0.009 dB | | | met |
| gain_100k | -0.5 to 0.5 dB | -0.009 dB | +0.080 dB | -0.108 dB | met |
| rejection_1m | at least 40 dB | 62.4 dB | 62.7 dB | 62.2 dB | met |
| thd_100k | at most -40 dBc | -57.7 dBc | -53.5 dBc | -60.0 dBc | met |
| power | at most 3.6 mW | 1.68 mW | | | met |
| offset_trimmed | -100 to 100 nA | 39.3 nA | 35.4 nA | 42.6 nA | met |
| offset_trimmed_mismatch | -100 to 100 nA, 8 samples | -393 to +213 nA | | | open |
| trim_clocks | at most 200 | 147.1 | 147.1 | 147.1 | met |
| comparator_offset | -30 to 30 nA | -10.0 nA | -0.03 nA | -0.05 nA | met |
| comparator_offset_mismatch | -30 to 30 nA, 20 samples | 7 of 20 samples do not trip in the ramp | | | open |
| settle | at most 80 ns | 64.5 ns | 65.7 ns | 65.6 ns | met (schematic) |
| cmfb_phase_margin | at least 50 deg | 81.9 deg | 82.2 deg | 81.6 deg | met (schematic) |
| headroom (1.8 V) | at least 0 mV | | 12.1 mV | | met |
| headroom_low_supply (1.62 V, own) | at least 0 mV | | 11.1 mV | | met |
| bias_hold (own) | -10 to 10 % | -5.5 % | -9.8 % | +10.6 % | open at ff |
| cm_decay (own) | at most 0.5 | 0.669 | 0.640 | 0.688 | open |
| branch_gain_si_int3 (own) | -5 to 5 % | -2.0 % | -3.0 % | -1.6 % | met |

The open rows and unbuilt parts, with their reasons, are listed in
`signoff/pending`. doc/failures.rst keeps each attempt at a missed limit,
doc/design_review.rst the review's findings and what covers each, and
doc/speed.rst the simulation cost.

## Layout

si_int1 with its CMFB is drawn by `layout/si_int1.py`, a klayout.db script
that reads the devices' sizes and nets from the schematic, places the
storage pairs (ABBAABBA), the branch mirrors and the branch sinks in common
centroid with dummies at the ends, and routes with straight wires on metal1
to metal4. `signoff/si_int1.toml` checks it in Magic (DRC) and netgen (LVS)
and simulates its capacitance-only extraction. Every bench that uses
si_int1, the whole circuit included, simulates the extracted cell. The cell
is 71,668 um2. `make layout-png` writes the picture below.

![si_int1 layout](doc/si_int1_layout.png)

## Tools

The project needs the `signoff` command, which runs every bench at the
corners of the specification and judges each figure. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`. It also needs
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, GNU make, Python 3
with NumPy, and a Python with the klayout module (`PYTHON_EXE`) for the
layout. Magic and netgen are called by `signoff`. The SKY130 PDK is found under `$PDK_ROOT`.

## Commands

The main job runs the whole circuit at the typical corner: the start-up trim,
then a 100 kHz tone, with their figures printed.

    make main

The tests build everything from source (the ladder design, the SAR for
d_cosim), run the unit tests, run `signoff run` on each configuration in
`signoff/` and print the open items. CI calls exactly this.

    make test

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| benches/ | ngspice decks, one a figure group, and the output measurements |
| rtl/ | trim_sar in SystemVerilog and its d_cosim wrapper |
| layout/ | the klayout.db script of the drawn si_int1 |
| model/ | the sampled-data ladder design (generates `benches/ladder_design.inc`) and the integrators' sizing table |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review table, failures, simulation speed |
