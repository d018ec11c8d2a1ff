Real-number model
=================

``model/skalder_model.sv`` runs the ladder one clock at a time. Each cell
holds its stored current ``s`` (referred to its input) and sends ``K s``
down each output branch, so every integrator is K z^-1/2 / (1 - z^-1). On a
rising clk the odd cells update from the held even states (phase 1), then
the even cells from the new odd states (phase 2), and si_int1 and si_int5
subtract their own crossed z^-1 terminations. The output pair carries
``2 K5 s5`` plus the trim DAC. The sense load and comparator decide at the
falling edge, with the crossing flipping the signal but not the sense
offset or the half-step shift.

The transistors' departures from the design enter as terms of their own:

=====================  =========================================================
Term                   Where it enters
=====================  =========================================================
copy error ``c``       each branch: ``K (1 - c) f(s) + offset``
compression            ``f(s) = s (1 - a s^2)``, one ``a`` a cell
settling error ``e``   ``s <- s + (1 - e) (inputs - leak s)``
leak                   the stored current lost (or gained) a clock
offset                 each branch, at zero signal
trim path              DAC LSB, sense offset, half-step shift
=====================  =========================================================

The design constants K1 to K5 are read from ``benches/ladder_design.inc``.
Every other term comes from block simulations at the corner.

Parameters from block simulations
---------------------------------

``benches/model_blocks.sp`` holds each integrator cell alone with bias_gen
and clock_gen, every branch into a voltage source at the fold-node level
(0.25 V) and si_int5's output pair at 0.7 V, the next stage's diode. A
differential pulse is steered into each cell's fold node for one input
phase, and each branch is read just before its storage switch opens, on the
clock before the pulse and on the three after it. ``model/model_params.py``
runs the deck three times in one ngspice session:

* a 2 uA pulse at the 5 MHz clock,
* a pulse of each cell's design bias (27, 36, 36.5, 27 and 18.4 uA, from the sizing table) at 5 MHz,
* the 2 uA pulse at a 1 MHz clock, where every phase has settled.

From the settled run, the branch's gain against its design constant gives
the copy error, and the share left one clock later gives the leak (for
si_int1 and si_int5 after their terminations, whose copies are taken to
match the measured branch beside them). The 5 MHz run against the settled
one gives the settling error, and the large pulse against the small one the
compression. The branch's current on the clock before the pulse is its
offset. The trim path's three terms are not simulated here and keep their
design values (40 nA, 0, 40 nA).

Two things in the block deck matter more than they look. The phases must
come from clock_gen: with ideal phase sources, each cell's growth a clock
read 0.6 to 1.5 % because the storage switches inject a different charge,
and the model's gain at 100 kHz came out 0.75 dB above the transistors'.
And the branches must be read just before clock_gen's storage switches open,
about 10 ns after the clock edge, not at the ideal phase's end.

The ``model`` bench (signoff/skalder.toml) runs this at each corner, then
the model in Icarus (``benches/model_tb.sv``) on a coherent tone at each
point of a frequency grid, and prints cutoff_khz from the DC gain, the
passband spread from DC to 241 kHz, and the gains at 100 kHz and 1 MHz. It
takes about 90 s a corner.

=====================  ============  ============  ============
Figure                 tt            ss            ff
=====================  ============  ============  ============
cutoff_khz             279.45        278.05        279.60
passband spread (dB)   0.105         0.136         0.116
gain at 100 kHz (dB)   -0.111        -0.012        -0.250
copy errors (%)        -0.1 to 1.6   0.5 to 2.1    -0.5 to 2.0
leak a clock (%)       0.01 to 0.61  -0.08 to 0.54 0.11 to 0.95
=====================  ============  ============  ============

The figures are the model bench's prints in the clean-clone sign-off run of
a3a65c0, and the parameters those of its run folders. si_int1 carries the
largest copy error and leak, because device 2 takes only about 98.4 % of
what reaches its pins or its fold node (doc/failures.rst, Passband spread
of the model). The settling errors are below what the two clocks resolve.

Before the refit, with the single-valley constants and the cells sized for
them, the same rows read 274.61, 273.58 and 276.35 kHz and a spread of
0.542, 0.538 and 0.568 dB (clean-clone run of e844a3a). With the refitted
constants and every branch within 1 %, but before the storage-gate dummies
were widened, they read 280.28, 278.90 and 280.43 kHz and 0.171, 0.235 and
0.112 dB (``signoff sim`` of the model bench at each corner on 4513cbd).
The design itself has 280.00 kHz and 0.100 dB.

Agreement with the transistors
------------------------------

The tone_100k bench (``benches/tone_bench.py``) runs the whole circuit's
100 kHz tone at the corner through the sign-off's header and netlist, takes
its gain, THD and power, then derives the model's parameters as above and
runs the model on the same stimulus: the tone sampled 93 ns into each
clock, plus the start correction of ``benches/tone_start.inc``, with the
same 50-clock window. The transistors' first sample, read at the end of p1,
holds what si_int5 stored on the clock before, so the model's window starts
one clock earlier. It prints model_error_db, the model's gain less the
transistors'. In the clean-clone sign-off run of a3a65c0:

======  ===================  =====================  ============
Corner  Transistors (dB)     Model (dB)             Error (dB)
======  ===================  =====================  ============
tt      -0.025               -0.111                 -0.085
ss      +0.056               -0.011                 -0.067
ff      -0.145               -0.249                 -0.104
======  ===================  =====================  ============

Records
-------

``make records`` runs the model bench at tt and then ``model/records.py``
on its parameters: the full response (DC to 1.5 MHz, 1 kHz steps round the
ripple edge and the corner), THD against input level at 100 kHz, and the
logic bench's 1,082 trim cases around the model with these parameters in
place of the design's. From ``make records`` at 0236a8d:

============================  ===========
Record                        Model, tt
============================  ===========
DC gain                       -0.132 dB
-3 dB point                   279.45 kHz
spread, DC to 241 kHz         0.105 dB
gain at 100 kHz               -0.111 dB
rejection at 1 MHz            62.98 dB
============================  ===========

==================  ==========  ==========
Input (uA rms)      Gain (dB)   THD (dBc)
==================  ==========  ==========
0.5                 -0.1113     -98.5
1                   -0.1113     -86.4
2                   -0.1113     -74.4
4                   -0.1113     -62.3
6                   -0.1113     -55.3
8                   -0.1114     -50.3
10                  -0.1115     -46.4
12                  -0.1116     -43.2
==================  ==========  ==========

With the tt parameters the ladder settles more slowly than the design's. At
the first decisions after the 82-clock wait it is still up to 16.5 nA from
its settled value in 233 of the 1,082 cases (listed as unsettled by the
bench), against the 10 nA that the wait was set for. The bench follows the
decision that the comparator saw, so most of these cases still pass. Of the
1,082 cases, 5 miss the plan's +-40 nA residual with the tt parameters, by
0.07 to 1.14 nA, all of them boundary cases aimed 3 nA past a decision
threshold of the design's ladder (pending row ``trim-wait-model``).
Against the 100 nA row the trim keeps its 30 nA comparator share and 10 nA
DAC share. With the design's own parameters (the logic bench in the
sign-off) every case passes. The five misses stay listed in this record.
