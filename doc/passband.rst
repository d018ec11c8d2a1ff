Passband on transistors
=======================

The locked rows read the whole circuit at 100 kHz and 1 MHz only, so the
shape of the passband on transistors is taken by a run of its own,
``make passband``, which CI does not run. It first runs tone_100k at tt
through the sign-off, for its header and netlist (si_int1 extracted), and
then ``benches/passband.py`` runs the whole circuit once a tone, twelve
tones from 40 to 480 kHz in 40 kHz steps, side by side.

Each tone is 4 uA rms differential and starts at t = 0 with a start
correction fitted over 40 clocks (``ladder_design.start_correction``, at
most 2.3 uA at 280 kHz), and the output is read one sample a clock over a
125-clock window from clock 50, 90 ns after the rising edge of clk. Every
tone is a whole number of cycles in the window. The sampled design runs on
the same input samples and window, so what is left of the start transient
falls out of the difference, and each point is the transistors' gain less
the design's. In the sampled design the window reads each tone's
steady-state gain within 0.02 dB at K scales of 1.0, 0.98 and 0.96.

The -3 dB point and the spread come from the design's fine response plus
the measured error, interpolated linearly between the tones and held flat
below 40 kHz. The DC gain on transistors is taken as the design's plus the
40 kHz error, and the -3 dB point is read from it.

Run of 3e09c09 at tt
--------------------

The cells of 3e09c09 (``make passband`` on the working tree before
0236a8d, whose only change was the tone folders' path in
``benches/passband.py``):

=============  ===================  =============  ==========
Tone (kHz)     Transistors (dB)     Design (dB)    Error (dB)
=============  ===================  =============  ==========
40             -0.0443              -0.0094        -0.035
80             -0.0374              -0.0048        -0.033
120            -0.0109              +0.0250        -0.036
160            -0.0371              +0.0055        -0.043
200            -0.0339              +0.0077        -0.042
240            -0.0194              +0.0199        -0.039
280            -3.1261              -3.0196        -0.107
320            -9.9696              -9.8461        -0.124
360            -16.5987             -16.4785       -0.120
400            -22.2050             -22.0890       -0.116
440            -27.0426             -26.9355       -0.107
480            -31.3221             -31.2198       -0.102
=============  ===================  =============  ==========

The -3 dB point reads 279.51 kHz and the spread from DC to 241 kHz
0.102 dB, against an aim of 280 +- 2 kHz and 0.1 dB, so the spread misses
its aim by 0.002 dB. Through the passband the transistors sit 0.03 to
0.04 dB below the design, flat within 0.01 dB, and the error steps to
about -0.11 dB at 280 kHz and beyond. The flat part is a gain error of
the whole path, 0.4 %, which the -3 dB point read from DC does not see.
The step past the edge is what moves the -3 dB point by 0.5 kHz, a
residual of the constants of about 0.2 % on average. The model bench on the same cells read 279.45 kHz
and 0.105 dB at tt.

The run took about 2,100 whole-circuit clocks, seven runs side by side and
then five, in about 50 minutes on 8 cores.
