Design failures
===============

Each note gives what failed, its cause and its fix, and names the run that
showed it.

Ladder constants from the LC prototype
--------------------------------------

The constants K = omega T / g of the doubly terminated prototype at the
246.8 kHz ripple edge (0.270, 0.226, 0.157) do not give the specified
response once the terminations are z^-1 branches and the cells alternate
phases. The sampled-data response of ``model/ladder_design.py`` misses the
280 kHz point by more than 2 kHz with those constants
(``tests/test_ladder_design.py``, test_unfitted_prototype_misses). A first
fit that kept the prototype's shape and moved only the frequency and the
design ripple met 0.1 dB and 280 kHz, but its passband peaks were unequal
(+0.07 dB at 205 kHz above the DC peak). The fit now moves K1 = K5, K2 = K4
and K3 on their own, with equal peaks as a third target, and gives 0.2937,
0.2329 and 0.1437.

Whole-circuit gain at 100 kHz, attempt 1
----------------------------------------

The first join of all five integrators, bias_gen, clock_gen and the trim path
read a gain 21.7 dB below the ladder design at 100 kHz, with -18.1 dBc of THD
and 1.61 mW (run tone_100k at tt, ``signoff sim signoff/skalder.toml
tone_100k --corner tt``). The output sampled at the end of p1 is a clean
100 kHz tone of about 0.45 uA peak against 5.4 uA expected.

The cause is the input of si_int1. The photodiode and its replica were wired
straight onto the fold nodes, so they fed both phases. On a shared fold node
device 2 stores the input of the input phase minus the input of the other
phase, so a continuous input is differenced instead of integrated. The loss
of that difference at 100 kHz, 2 sin(pi 100 kHz / 10 MHz), is about -24 dB,
close to what was measured. The cell benches steered their test input and
did not show it.

The fix is a make-before-break steering pair on each input pin of si_int1
(into the fold node on p1, to vbyp on p2), with the 10 uA mean sinks and the
1 pF matching capacitor moved onto the pin side so that only the signal is
steered. It is tried as attempt 2 below.

Whole-circuit gain at 100 kHz, attempt 2
----------------------------------------

The input steering pair of attempt 1's fix was tried on a copy of the cells
(si_int1 with inp and inn as pins ahead of the steering pair, mean sinks and
the 1 pF on the pin side, si_int2's crossed branch onto the fold nodes). It
moved the gain error from -21.7 dB to +4.26 dB, with -17.2 dBc of THD and
1.61 mW (run tone_100k at tt on that copy). So the differencing input was
the main cause, and the ladder now integrates. The remaining +4.3 dB and the
strong harmonics point at a cell that leaves its bias or clips at full
scale. The change is not yet in the committed cells, because the sign-off
run that checks it did not fit into the time left. The next attempt puts it
in the cells and measures each cell's stored current in the joined circuit.

Comparator offset under mismatch, attempt 1
-------------------------------------------

The diode sense load (800 um2 a side) with an NMOS-input StrongARM meets the
offset at every corner without mismatch (-4.0 nA at tt, run comparator), but
fixed-seed mismatch samples gave +4, -230 and +96 nA, and one sample did not
trip inside the +-200 nA ramp. About 3.5 mV of StrongARM offset across the
load's 10 kohm dominates. A load whose own mismatch cancels (one load shared
by both inputs in turn, sampled on capacitors) or a preamplifier with offset
storage is needed.

Settling at ff, 85 C, attempt 1
-------------------------------

si_int1 with its CMFB settles in 77.1 ns at tt but 89.4 ns at ff, 85 C,
against 80 ns (run settle). As the review predicted, the cascode gm falls
with temperature at fixed bias, so the storage capacitors sized for 60 ns at
tt leave too little margin hot. The fix is more cascode current in si_int1
or capacitors sized at the ff corner.

CMFB loop gain has no crossing
------------------------------

The cmfb_loop bench prints no phase margin at tt or ss because the measured
loop gain never crosses 0 dB in its sweep (run cmfb_loop). Either the loop
gain is below unity at every frequency, which would also explain a weak
common-mode hold in the joined ladder, or the probe is not yet inserted
where the loop closes. This is the first thing to check together with the
gain attempt above.
