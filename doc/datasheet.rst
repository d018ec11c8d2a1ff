Skalder datasheet
=================

Skalder is a fully differential switched-current lowpass filter for SKY130
at 1.8 V. It takes a photodiode current and its replica on two input pins,
filters their difference with a five-pole 0.1 dB Chebyshev ladder of
folded-cascode current-copier integrators clocked at 5 MHz, and delivers a
held differential current on two output pins into a diode-connected next
stage. The -3 dB point is 280 kHz in the design. At start-up a 6-bit
current DAC, a StrongARM comparator and a SAR trim the output offset.

Pins
----

===========  =========  =========================================================
Pin          Direction  Function
===========  =========  =========================================================
vdd          supply     1.62 to 1.98 V
vss          supply     ground
inp          input      photodiode current, 10 uA mean plus signal, into the pin
inn          input      replica of the photodiode's mean current, 10 uA
outp, outn   output     held output currents, 10 uA bias each, into a diode load
iref         input      10 uA reference current into bias_gen
clk          input      5 MHz clock, 50 % duty, full swing
rst_n        input      active-low reset of the trim logic; the trim starts at
                        its rise
trim_done    output     high once the trim code is set and the outputs are
                        back on the pins
===========  =========  =========================================================

Operating conditions
--------------------

=============================  ================================================
Condition                      Value
=============================  ================================================
supply                         1.62 to 1.98 V (1.8 V typical)
temperature                    -40 to 85 C
clock                          5 MHz
input                          10 uA mean a pin, 1 pF photodiode on inp,
                               4 uA rms differential at 100 kHz for THD
reference                      10 uA
output load                    diode-connected nfet_01v8 (w = 4, l = 1) and
                               200 fF a pin, 0.64 to 0.79 V over its swing
=============================  ================================================

The corners of the results are tt (1.8 V, 27 C), ss (1.62 V, -40 C, high
resistance and capacitance) and ff (1.98 V, 85 C, low resistance and
capacitance).

Output timing
-------------

The pins carry si_int5's held output copies. They move while its second
storage device samples (clk low) and hold their value for the rest of the
clock. The interval below is where each pin's differential current stays
within 0.1 % of the tone's peak-to-peak output of its value at the read
instant, over the 50 clocks of the 100 kHz tone. Every bench reads the
output 90 ns after the rising edge of clk.

=======  ======================  ====================
Corner   Valid after clk rises   Valid until
=======  ======================  ====================
tt       22.5 ns                 112.5 ns
ss       44.5 ns                 120.0 ns
ff       16.5 ns                 108.5 ns
=======  ======================  ====================

At every corner the pins hold from 44.5 ns to 108.5 ns after the rising edge
of clk. The figures are the tone_100k bench's valid_from_ns and valid_to_ns
in the clean-clone sign-off run of 816fb51.

Results
-------

All figures are from the clean-clone sign-off run of 816fb51 (``.ci/run``,
SIGNOFF PASS). "Extracted" means the whole circuit with si_int1 as its
capacitance-only extraction and every other block as its schematic with
junction areas and estimated wire loads. "Model" means the SystemVerilog
model with its parameters from block simulations of the same netlists at
that corner (doc/model.rst).

=====================================  ==================  ==========  ==========  ==========  ==========
Figure                                 Limit               tt          ss          ff          Netlist
=====================================  ==================  ==========  ==========  ==========  ==========
gain at 100 kHz less the design        -0.5 to 0.5 dB      -0.035      +0.046      -0.156      extracted
rejection, 100 kHz less 1 MHz          at least 40 dB      63.9        63.6        61.9        extracted
THD at 100 kHz, 4 uA rms               at most -40 dBc     -59.5       -58.2       -61.3       extracted
supply power                           at most 3.6 mW      1.84        1.62 (*)    2.08 (*)    extracted
offset after trim                      -100 to 100 nA      12.6        12.8        12.6        extracted
offset after trim, 8 samples           -100 to 100 nA      -32.1 to
                                                           +29.5                               extracted
offset before trim, 8 samples          printed             -393 to
                                                           +762                                extracted
clocks to a settled trim               at most 200         113.1       113.1       113.1       extracted
comparator offset, 20 samples          -30 to 30 nA        0 to 5                              schematic
settling, full-scale step to 0.1 %     at most 80 ns       66.3        66.8        68.6        extracted
CMFB phase margin                      at least 50 deg     89.6        91.6        87.7        extracted
headroom at 1.8 V                      at least 0 mV                   274.7                   extracted
-3 dB point                            265 to 295 kHz      279.4       278.0       279.6       model
passband spread, DC to 241 kHz         at most 0.17 dB     0.105       0.136       0.116       model
-3 dB point, passband run              (280 +- 2 kHz aim)  279.5                               extracted
passband spread, passband run          (0.1 dB aim)        0.102                               extracted
model gain less transistors, 100 kHz   -0.3 to 0.3 dB      -0.086      -0.068      -0.104      model
dynamic range, kT/C estimate           60 dB (stretch)     42.8        42.8        42.8        extracted
=====================================  ==================  ==========  ==========  ==========  ==========

(*) Power is specified at tt. The ss and ff figures are the tone_100k
bench's own prints in the same run.

Every branch of every integrator copies its constant within 1 % at every
corner (own rows in the README), and the model's -3 dB point sits within
2 kHz of the design's 280 kHz. The passband run's two rows come from
``make passband`` on the cells of 3e09c09 (doc/passband.rst). Since then
only si_int1's bias sinks have been widened by 1.3 %, which moves its
branches' currents at zero signal and not their gains. The trim logic
passes its 1,082 cases around the model and the reset test in Icarus, and
its routed layout on sky130_fd_sc_hd has no violation, with 155.1 ns of
setup and 0.23 ns of hold slack at the slow and fast corners with a 5 %
derate (doc/flow.rst). The project's own rows and the open items are listed
in the README and in ``signoff/pending``.

Curves
------

.. image:: response.png

The model's frequency response at tt, with the transistors' gain at
100 kHz and at 1 MHz at each corner and the passband run's twelve tones at
tt.

.. image:: trim.png

A start-up trim of the model at tt: the untrimmed offset settles through the
ladder during the 82-clock wait, then the two searches set the code.

.. image:: thd.png

THD of the model at 100 kHz against input level (tt).

.. image:: si_int1_layout.png

The drawn si_int1 with its CMFB (60,932 um2).

The plots are written by ``doc/plots.py`` (``make plots``), from
the model's records at tt (``make records`` on the tree of 12042cd, whose cells and model bench 816fb51 keeps) and the rows of the sign-off run above, with the run in each plot's title.
