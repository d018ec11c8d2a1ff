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

## Results

The table below is signoff's specification table of the run named under it.
Every figure is from the schematic (transistors with junction areas and
estimated wire loads) unless it says otherwise; no figure here is extracted
or from the model yet.

RESULTS_TABLE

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
