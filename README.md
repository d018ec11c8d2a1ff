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
           bias to all             | phases       cmp |   | code, enable, cal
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

After rst_n rises, trim_sar waits 100 clocks with the DAC units dumped,
searches the six bits in 48 clocks with the outputs on the sense load, and
raises trim_done at clock 148 with the outputs back on the pins.

## Results

These figures come from single-bench runs at the typical corner
(`signoff sim signoff/skalder.toml BENCH --corner tt`, and `--corner ss` or
`ff` where named) of the commit that adds the integrator cells. All are
schematic figures; nothing is extracted, and the model is not built yet. The
whole sign-off's own table is left in `build/signoff/skalder/spec/table.md`
by `make test`.

| Row | Limit | Figure | Source | State |
|---|---|---|---|---|
| gain_100k_typical | -0.5 to 0.5 dB | -21.7 dB (tt) | schematic, tone_100k | unmet, in doc/failures.rst |
| thd_100k | at most -40 dBc | -18.1 dBc (tt) | schematic, tone_100k | unmet |
| power | at most 3.6 mW | 1.61 mW (tt) | schematic, tone_100k | met |
| comparator_offset | -30 to 30 nA | -4.0 nA (tt), -0.03 (ss), -0.05 (ff) | schematic, comparator | met |
| comparator_offset_mismatch | -30 to 30 nA | up to -230 nA | schematic, comparator, mismatch | unmet |
| settle | at most 80 ns | 77.1 ns (tt), 89.4 ns (ff) | schematic, settle | unmet at ff |
| headroom (1.8 V, ss) | at least 0 mV | 7.1 mV | schematic, headroom | met |
| headroom_low_supply (1.62 V, ss) | at least 0 mV | 6.7 mV | schematic, headroom | met |
| cmfb_phase_margin | at least 50 deg | no crossing | schematic, cmfb_loop | unmeasured |
| trim_clocks | at most 200 | 147.1 (every corner) | schematic, startup | met |
| offset_trimmed | -100 to 100 nA | -1.0 to 31.6 nA over the corners | schematic, startup | met |
| offset_trimmed_mismatch | -100 to 100 nA | -669 to +318 nA, 8 samples | schematic, startup | unmet |
| rejection_1m | at least 40 dB | 39.2 to 39.7 dB | schematic, two_tone | unmet |

The rows of startup and two_tone, and every corner figure, come from the
full `make test` run on a clean clone of commit a567cbe.

The open rows and unbuilt parts, with their reasons, are listed in
`signoff/pending`.

## Tools

The project needs the `signoff` command, which runs every bench at the
corners of the specification and judges each figure. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`. It also needs
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, GNU make and Python 3
with NumPy. The SKY130 PDK is found under `$PDK_ROOT`.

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
| model/ | the sampled-data ladder design (generates `benches/ladder_design.inc`) |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review table, failures, simulation speed |
