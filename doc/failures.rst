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
scale. It went into the cells with attempt 3, after each cell's stored
current was read in the joined circuit.

Whole-circuit gain at 100 kHz, attempt 3
----------------------------------------

Attempt 2's steered input went into the cells together with the
common-mode repair below, and the gain error fell to +2.62 dB, with THD at
-51.4 dBc and 1.69 mW (run tone_100k at tt on commit 4dc3898). Every storage
device now holds its bias, so the signal no longer clips. The remaining
error is a state that grows by itself. An isolated si_int3 with no input
multiplies its stored difference current by 1.0275 a clock at tt (1.0295 at
ss, 1.016 at ff), and in ``model/ladder_design.py`` a state gain of 1.027 in
every cell gives +2.54 dB at 100 kHz. Shrinking the pass switches from 4 um
to 1 um took the growth to 1.0038, and an NMOS-only switch gave 1.033, so it
is the charge that the NMOS half of each pass switch leaves on the held gate.
Its signal-dependent part raises a stored deviation instead of lowering it.

The fix is a dummy switch on the gate side of every pass switch, driven by
the inverted phase, at 0.65 of the switch width (2.6 um). The isolated cell
then reads 1.0002 at tt, 1.0003 at ss and 0.9943 at ff, and tone_100k is
rerun as attempt 4.

Whole-circuit gain at 100 kHz, attempt 4
----------------------------------------

With the dummies of attempt 3 in every cell the gain error went from
+2.62 dB to -0.66 dB, with THD at -57.2 dBc and 1.69 mW (run tone_100k at tt
on the working tree after commit 4dc3898, dummies at 2.6 um). In the model
that is a state gain near 0.993 a clock, a small leak, although the isolated
si_int3 read 1.0002. The dummy ratio was set on si_int3 alone, whose storage
gate carries 2.5 pF, while the other cells carry 1.2 to 3.3 pF, so the
growth of each cell is measured on its own next.

Whole-circuit gain at 100 kHz, attempt 5
----------------------------------------

Alone, si_int2 to si_int4 read 1.0002 to 1.0014 a clock with the bench's
ideal phases, and si_int1 and si_int5 read 0.712 and 0.713, their own
termination (1 - K = 0.706) taken about 2 % short, which is the copy error of
every branch (branch bench, -1.4 to -2.0 % at tt). A 1 uA step on si_int1's
input pin stores 0.997 uA in the first clock, so the input path is right. In
the model these errors give only -0.12 dB. The difference is the clock: with
clock_gen's phases, in which each complementary phase lags by an inverter,
si_int2 and si_int3 read 0.991 a clock, as the joined ladder does. The dummy
ratio was therefore set again with clock_gen driving the cell: 2.0 um gives
0.9974, 1.6 um 1.0018, and 1.8 um gives 0.9995 at tt, 0.9962 at ss and
1.0005 at ff. The cells now carry 1.8 um dummies, and tone_100k is rerun.

Whole-circuit gain at 100 kHz, attempt 6
----------------------------------------

Attempt 5 read +0.38 dB at reltol 1e-3 and +0.02 dB at reltol 2e-3 with
vntol 1e-5 (runs tone_100k at tt, 1.8 um dummies), so the figure had come to
depend on the simulator's tolerance. On the cell, the growth at reltol 1e-5,
1e-4 and 2e-4 is 1.0031, 1.0035 and 1.0032, and at 5e-4 and 1e-3 it is
0.9992 and 0.9995, while a smaller chgtol moves it further off. The Newton
tolerance on the held gates (reltol times about 0.7 V) is larger than the
charge being balanced, so the dummy ratio of attempt 5 had been set on a
simulation that had not converged. With reltol 1e-4 and clock_gen's phases,
2.1 um gives 1.0003 at tt, 1.0000 at ss and 0.9999 at ff (si_int3), and
1.0003 for si_int2 at tt. The cells carry 2.1 um dummies, and every
sign-off simulation runs at reltol 2e-4. tone_100k at tt then reads a gain
error of -0.009 dB, -57.7 dBc of THD and 1.68 mW, so gain_100k_typical is met
(run tone_100k at tt on commit 760fe35).

Common mode of the ladder
-------------------------

The first join settled with the first storage device of every cell at 1 to
7 uA and the second at 28 to 57 uA against 17 to 35 uA each. Every crossed
pair is +K for the common mode, and the CMFB corrected about 0.15 a phase
because its sense capacitors drove a fifth of the fold-node sink through
about 1.3 pF of long-device gate. The bias sinks of the input means also
sat on the fold node on both phases and were integrated.

The whole fold-node sink of each cell is now one short device (L = 0.5 at
4 uA/um) on the CMFB line, about 0.1 pF of gate, so the correction is near
1.5 a phase. The refresh level comes from a new reference in bias_gen at the
sink density, whose drain an lvt cascode holds at the fold-node level. A
series switch on each sense path opens with the pass switches, and the input
means sit on the pins ahead of the steering pair. With the input at its
mean, every storage device ends within 4 % of its design bias after 20
clocks at tt (worst 22.73 against 22 uA in si_int4), and the outputs carry
9.83 uA a side (a 40-clock run of the tone_100k circuit without the tone,
commit 4dc3898).

Settling at ss, -40 C
---------------------

With the new CMFB, si_int1 settled in 64.7 ns at tt and 65.7 ns at ff but
87.8 ns at ss (settle bench on commit 4dc3898). The differential part
settled in 64.8 ns. The refresh and share switches of sc_cmfb on the vbs side
were 0.5 um NMOS and 1 um PMOS, and at 1.62 V and -40 C with vbs near
0.78 V neither conducts well (1.6 uS against 142 uS at tt), so the
common-mode node drifted with a 40 ns time constant. At 2 um and 4 um the
cell settles in 64.5 ns at tt, 65.7 ns at ss and 65.6 ns at ff.

Common-mode decay of one cell
-----------------------------

The settle bench's common-mode step decays by 0.20 in the first clock, as
the CMFB's correction of about 2 a phase predicts, but then by 0.67 to 0.74
a clock at tt, ss and ff against the own row's 0.5 (settle bench, commit
760fe35). The slow mode is the refresh: a 0.1 pF refresh capacitor against
0.2 pF of sense capacitor moves about a third of the remaining level error a
clock. Attempt 1 is that design. Attempt 2 raised the refresh capacitors to
0.3 pF, which gave 0.454 at tt and 0.450 at ss, but they load Y on p2 and
settling at ss rose to 82.1 ns against the specification's 80 ns, so it was
not kept. Attempt 3 adds a second refresh pair of 0.1 pF that charges on
the other phase and shares on the first, so the level error is moved twice
a clock and Y carries one refresh capacitor in either phase. The settle
bench then reads a decay of 0.12 at tt, 0.21 at ss and 0.12 at ff, with
settling at 64.1, 65.1 and 65.2 ns (``signoff sim signoff/skalder.toml
settle`` at each corner, commit 5193b5b). Once the error falls under 0.1 %
of the step, the ratio of two changes is simulator noise over simulator
noise (it read 10.7 at tt), so the bench counts a change under 2 nA as
2 nA. The row is met.

On the extracted si_int1 the bench reads the storage gates instead of the
drain currents, and its floor became 0.1 % of the first clock's change. The
clean-clone run of commit 9d41e71 then read 0.137, 0.116 and 0.031 at ff
for the first three clocks and 0.748 for the fourth, where the changes are
0.16 and 0.24 uV, 0.05 to 0.07 % of the first change, so the fourth ratio
is simulator noise over the floor. The floor is now 1 % of the first
change. A genuinely slow decay of 0.67 a clock keeps every change above
1 % over the four clocks and still fails the row.

Storage bias over corners, attempt 1
------------------------------------

The own row bias_hold reads -5.51 % at tt, -9.81 % at ss and +10.63 % at ff
against 10 % (make test on a clean clone of a5cb5d1). Every storage device
of every cell moves by about the same fraction, and devices 1 and 2 of a
cell stay together, so the common-mode split holds and what moves is the
absolute level of every bias line. The fold-node sinks and the Y sources are
both taken from bias_gen's vbp, whose level follows vbn, and bias_gen's PMOS
booster is positive feedback of gain 0.75, so any error of its mirrors
reaches every line four times over (review finding 18). This first attempt
is the design as it stands. The next is a plain mirror with gain in place of
the booster, checked with bias_hold at every corner.

Storage bias over corners, attempt 2
------------------------------------

bias_gen now takes iref into a 10 uA diode of its own and feeds the vbn and
vbp diodes through plain mirrors of gain 4, so a mirror error reaches each
line once. The vbn diode and the legs on it are cascoded to the fold-node
level, where the sinks they set have their drains, and the vbs reference is
widened to 7.5 um, because at 5 um the narrow-width effect gave the cells'
wider sinks 5 to 10 % more current than the reference. The bias bench puts
every line within 10 % at tt, ss and ff and in 8 mismatch samples (worst
+7.9 %, vbs, ``signoff sim signoff/skalder.toml bias``). bias_hold then
read -6.8, -5.9 and -5.8 % at tt, ss and ff with the CMFB of attempt 2 of
the common-mode decay, where device 1 of a cell was 5 to 7 % low while
device 2 sat within 0.6 %. With the refresh on both phases as well it reads
-1.8 % at tt (``signoff sim signoff/skalder.toml startup --corner tt``,
commit e3d3af2). The row is met.

Trimmed offset under mismatch, attempt 1
----------------------------------------

After the trim, the 8 mismatch samples at tt read -393 to +213 nA against
100 nA, all outside (make test at a5cb5d1), while without mismatch the trim
leaves 35 to 43 nA at every corner. The untrimmed offset has a sigma near
0.5 uA, which the DAC covers. What the search cannot remove is the sense
path's own offset (diode load and StrongARM, 100 to 230 nA under mismatch,
see the comparator note below), because every decision carries it. The fix
is the double search of the plan (sense inputs direct and then crossed,
final code (c1 + c2 + 1)/2 with a half unit in the DAC), which is not built
yet.

Trimmed offset under mismatch, attempt 2
----------------------------------------

trim_sar now searches twice, 4 clocks a bit, with the sense load's inputs
direct and then crossed, and sets c1 + c2 + 1 in half units on a DAC with a
20 nA half unit. With the crossing in sense_load ahead of the half-step
shift, the 8 mismatch samples at tt read -37.5, +29.3, +28.5, +1.6, -1.5,
+1.5, -2.1 and -8.6 nA after the trim, from untrimmed offsets of -752 to
+117 nA, and the nominal run reads 19.8 nA (``signoff sim
signoff/skalder.toml startup --corner tt``, commit 5193b5b). trim_done still
rises at clock 148. The row is met.

Comparator offset under mismatch, attempt 1
-------------------------------------------

The diode sense load (800 um2 a side) with an NMOS-input StrongARM meets the
offset at every corner without mismatch (-4.0 nA at tt, run comparator), but
fixed-seed mismatch samples gave +4, -230 and +96 nA, and one sample did not
trip inside the +-200 nA ramp. About 3.5 mV of StrongARM offset across the
load's 10 kohm dominates. A load whose own mismatch cancels (one load shared
by both inputs in turn, sampled on capacitors) or a preamplifier with offset
storage is needed.

Comparator offset under mismatch, attempt 2
-------------------------------------------

No sizing of the load reaches 30 nA, so the offset is cancelled instead of
sized away. The comparator bench now ramps the differential current from
-1000 to +1000 nA direct and back crossed, 10 nA a clock, and prints the
mean of the two trip points less the shift, which is the offset that the
two searches leave. A pass with no trip prints nothing, so the row fails
rather than taking a stale instant (the old bench took a fixed instant
after its start when a sample was already tripped). All 20 mismatch samples
trip, with sense offsets of -560 to +390 nA, and each prints 0 nA, the
cancellation being exact on the bench's 10 nA grid; 0 nA at tt, ss and ff.
The crossing switches' NMOS halves are LVT and 8 um wide, because two
minimum gates in series left si_int5's output 0.45 V above the load at ss
(``signoff sim signoff/skalder.toml comparator --corner tt``, commit
5193b5b). The row is met.

Settling at ff, 85 C, attempt 1
-------------------------------

si_int1 with its CMFB settles in 77.1 ns at tt but 89.4 ns at ff, 85 C,
against 80 ns (run settle). As the review predicted, the cascode gm falls
with temperature at fixed bias, so the storage capacitors sized for 60 ns at
tt leave too little margin hot. The fix is more cascode current in si_int1
or capacitors sized at the ff corner.

After the common-mode repair si_int1 settles in 65.6 ns at ff (settle bench
on the cells of commit 760fe35), with no resizing. The CMFB, the sinks and the
storage gates' loads changed together, so the cause of the earlier 89.4 ns
was not isolated.

CMFB loop gain has no crossing
------------------------------

The cmfb_loop bench printed no phase margin at tt or ss because the loop gain
never reached 0 dB: the CMFB's correction was about 0.15 a phase (see
"Common mode of the ladder"). With the whole fold-node sink under CMFB
control the low-frequency loop gain is 5.4 to 6.9 dB, the loop crosses unity
near 43 MHz, and the margin is 81.4 to 81.9 degrees with p1 held and 122 to
126 degrees with p2 held at tt, ss and ff (cmfb_loop bench). In the gap the
sense switches are open and the loop gain stays below -73 dB.

CI time, attempts 1 to 3
------------------------

CI must finish within 30 minutes on 8 cores and about 5,000 s of CPU. The
whole-circuit runs dominate: 17 of them (tone_100k and two_tone at three
corners, startup at three corners and in 8 mismatch samples), about 2,500
clocks, each clock 5 to 8 s of CPU with eight runs side by side.

Attempt 1 ran every simulation at reltol 2e-4 instead of 1e-4, cut 18
clocks from the startup record and aimed the planted si_int3 fault at a
4-clock cell bench. ``.ci/run`` took 2,768 s and about 17,600 s of CPU
(clean clone of a5cb5d1).

Attempt 2 is the KLU solver, a quarter less CPU a clock with the same time
points (doc/speed.rst). tone_100k at tt fell from 976 to 689 s of analysis
time and startup from 1,121 to 908 s.

Attempt 3 tried the tolerances that the charge on the held storage gates
allows, on si_int3 alone and 30 clocks of the whole circuit. trtol 20
moved the cell's growth a clock to 0.9994, about 0.4 dB of gain, device
bypass to 0.9992, and abstol 1e-11 with vntol 1e-5 saved nothing, so none
was kept. The lead-ins were read from the tone data of a full run instead
of rerunning: a tone_100k window 3 us earlier keeps the gain within
0.003 dB but moves THD by 2 dB, and a two_tone window 2 us earlier drops
the rejection from 62.4 to 59.1 dB, so a shorter record would judge a
transient rather than the filter, and neither was cut.

What is left is set by the plan: the 100-clock wait before the trim and 8
mismatch samples of the whole start-up, 1,300 clocks alone. At about 5.5 s
a clock that is 7,000 s of CPU, more than the whole budget, so the row stays
open with the wall time and CPU of the last clean-clone run in
``signoff/pending``.

Pass gates to the pins at ss
----------------------------

sense_load's pass gates from si_int5's output to the pins were minimum
transmission gates, 2 um a half. The pins sit on the next stage near
0.8 V, where at ss (1.62 V, -40 C) both halves sit close to threshold. The
sense_pass bench, which sinks an 18.3 uA peak (bias, full signal and full
trim) through each gate into the next stage's diode, read a drop of 388 mV
at ss: si_int5's output sat that far above the pin and lost the same
compliance. 8 um LVT NMOS halves read 42.7 mV and 16 um ones 17.3 mV
there, and the own row sense_pass_drop (at most 50 mV) was met with the
16 um halves. The output-compliance bench then showed that this was not
enough (next note).

Output compliance at ss
-----------------------

The output-compliance bench holds si_int5 at full scale with the whole trim
range on one pin and sweeps both pins together. The own row
output_compliance asks that the pin range within which the differential
output stays within 0.1 % of full scale covers the next stage's diode at
10 uA +- 4.09 uA with 100 mV to spare. All runs below are ``signoff sim``
of the bench on the working tree after 515ce5c.

Attempt 1 is the pass gate of the note above, 16 um LVT NMOS and a 2 um
PMOS half. The range at ss ended at 0.867 V against 0.79 V on the diode, a
margin of 77 mV (396 and 637 mV at tt and ff). Probing the high end showed
the output copy and its cascode in saturation throughout, and the pass
gate's NMOS half off: the thresholds of the two halves, 0.78 and 1.04 V
with body effect, add up to more than the supply, so near mid-rail neither
half conducts well and si_int5's output rose 176 mV above the pin. Its
copies' output resistance (about 24 nA/V) then used up the 5.66 nA
window.

Attempt 2 doubled the output copies' cascodes to w = 79.88, l = 1 (a scratch
copy of si_int5). The margin at ss became 179 mV, but the copies' drain
voltage fell and the output current with it, by about 1 % (7.96 to
7.88 uA differential at ss), which moves the output's K5 gain. Not kept.

Attempt 3 widened the pass gates instead, to 48 um LVT NMOS and 32 um
PMOS halves, so that each half carries the current through the other's dead
zone. The margin at ss became 220 mV (range 0.40 to 1.01 V), with 477 and
637 mV at tt and ff, and the output current did not move. sense_pass reads
5.2 mV of drop at ss and at most 0.29 nA of leakage to the pins while cal is
high (ff), and the decision bench's figures are unchanged (0.29 nA at most).
Kept.

With trim_dac itself in place of an ideal 2.54 uA source (2930e57), every
sweep point at ss needed gmin stepping. Under signoff's HSPICE
compatibility mode ngspice solves each ``.dc`` point from its initial guess
instead of the previous point, and the bench's ideal state sources forced
5.21 uA into si_int5's fold nodes from the first iteration, so Newton
wandered with bias_gen's and the cell's nodes volts outside the supply
(1,594 iterations a point at ss with the DAC, 144 without it). The state
sources now follow a node that a nodeset holds at zero until the cell has
converged, and every point converges directly in about 80 iterations. The
bench also runs at reltol 1e-5, because the 0.1 % window is finer than
reltol 2e-4 resolves (the high end moved by 1.7 mV at ss). The DAC's own
output conductance narrows the pins' range: the margin is now 265, 113 and
279 mV at tt, ss and ff (461, 157 and 637 mV with the ideal source), still
above the 100 mV asked.

CI time, attempt 4
------------------

The start-up sequence was shortened from the sampled design: a 66-clock wait
and 2-clock slots with 4 clocks for the sense load after cal rises and after
the crossing, so trim_done rises on clock 97 and startup runs 111 clocks
instead of 163. tone_100k starts its tone with a correction that leaves no
transient and runs 85 clocks instead of 127, two_tone ends after its last
sample (99.5 clocks), and the whole circuit runs at xtrtol 7
(doc/speed.rst). CI simulates 1,776 whole-circuit clocks instead of about
2,466. The clean-clone ``.ci/run`` of d6a5ffb still took 4,320 s on 8 cores,
on a day when a whole-circuit clock cost about twice its earlier analysis
time, so the row stays open with that run's figures.

CI time, attempt 5
------------------

A landing's CI may run on 2 cores, where the whole sign-off stage must fit
in 100 minutes of CPU, and run-cost's estimate stood at 102 to 106 minutes.
The whole-circuit clock was made cheaper (Simulation speed, A cheaper
clock), each lever measured on 20 clocks of tone_100k's deck at tt run side
by side by ngspice directly, then on full runs:

- trim_dac's 63 unit sources as one device a bit with ``m`` and ``mult``:
  95 s of analysis against 116 s, the same time points, samples within
  0.02 nA. Kept.
- A 5 ns maximum step instead of the print step's 1 ns: 12.7 % fewer Newton
  iterations over tone_100k's 90 clocks, with gain, THD and the start-up
  offsets at tt inside the spread of three equally accurate 1 ns settings.
  Steps of 1.5 and 2 ns moved the output at clock 16 by 116 and 29 nA on
  the 20-clock cut, and 3, 4, 5 and 10 ns by 1 to 13 nA, so the cut alone
  can't judge a setting, and the full runs decided. The clean-clone run of
  12042cd with it passed, but its THD at ss read -53.75 dBc against
  -58.2 dBc, and direct runs at ss gave -57.1 to -58.8 dBc for 0.9 to 2 ns
  and -48.4 and -53.75 dBc for 3 and 5 ns. Withdrawn: every whole-circuit
  deck is back at 1 ns.
- itl4 = 30 against the default 10: the same 10,324 time points and 40,528
  iterations. Not kept.
- A 5 ns maximum step on the comparator bench: 17 s against 25 s, but one
  trip point moved by a whole 10 nA ramp step. Not kept.

With the 5 ns step, three side-by-side pairs of tone_100k took 0.74 of the
landed tree's analysis time (1,263 s against 1,706 s). Without it, the
merged DAC alone leaves 0.95 in three side-by-side pairs (1,673 s against
1,754 s; 0.82 to 0.86 in earlier single comparisons), so the aim of 0.8 is missed and stays
open (pending row ``clock-cost``). The settling bench moved from a 0.05 to
a 0.2 ns maximum step (46 s against 166 s a run, the same settling time
within 0.01 ns at tt, 66.75 and 68.61 ns at ss and ff against 66.7 and
68.6 ns before).

Model agreement, attempt 1
--------------------------

The model's first parameters came from the block deck driven by ideal phase
sources (1 ns edges through 100 ohm, as in the cell benches) and read at the
ideal phases' ends. The model then read +0.61 dB at 100 kHz at tt, against
the transistors' -0.14 dB, an agreement error of about +0.75 dB against the
0.3 dB limit (``signoff sim signoff/skalder.toml model --corner tt`` on the
working tree before a4803f8, which was committed with the fix). Zeroing the leak terms one
group at a time in the model showed the cause: the integrators si_int2 to
si_int4 grew by 0.6 to 1.5 % a clock in the block deck, and si_int1's and
si_int5's retention was noisy with a 2 uA pulse. The storage switches'
charge injection depends on the phase edges, which clock_gen shapes
differently.

The fix drives the block deck from clock_gen itself and reads each branch
2 ns before clock_gen's storage switch opens, about 10 ns after the clock
edge. A first try with clock_gen but the ideal read times read si_int1's
branch before its copy had settled and gave a cutoff of 262.5 kHz. With both
changes the cells grow 0.2 to 0.4 % a clock, the model's cutoff is
274.6 kHz at tt, and the agreement error is -0.087 dB at tt (tone_100k on
the tree of fc39b07).

Start-up wait against the model
-------------------------------

The 66-clock wait before the first decision was set on the sampled design,
where the untrimmed offset settles within 10 nA. On the model with its tt
parameters (``make records`` at e844a3a) si_int2 to si_int4 grow 0.2 to
0.4 % a clock, so the ladder settles more slowly. At the first decisions it
is still -8.8 to +17.2 nA from its settled value in 223 of the logic
bench's 1,082 cases, and 2 boundary cases end at -40.5 and -40.4 nA against
the plan's +-40 nA residual. The sign-off's logic bench runs on the
design's parameters, where every case passes. No fix is in yet: the wait
is to be taken from the ladder design at constants 1 % low, which the
refitted ladder sets, and the row stays open as ``trim-wait-model``.

With the refitted ladder the wait is 82 clocks (``model/ladder_design.py
--wait`` at constants 1 % low). On the model's parameters from the block
simulations of 3e09c09 at tt, ss and ff the logic testbench's 1,082 cases
end with 5, 8 and 4 failures, every one a boundary case whose residual
lies 0.01 to 1.2 nA outside +-40 nA, and 148 to 257 cases have a decision
turned by the ladder's settling (at most 16.5 nA from settled at tt). The
model's si_int1 loses 1.6 to 2.3 % at its input and leaks 0.5 to 1.0 % a
clock, which the sampled design that sets the wait does not have, and the
boundary cases sit 3 nA from a step. The row stays open with these
figures.

A single-valley fit
-------------------

The fit above counted only the passband's interior valleys. With equal
peaks as its third target it converged to K = 0.2937, 0.2329, 0.1437 with a
single valley, so the response stayed within 0.1 dB only up to 221 kHz and
was 0.40 dB down at 240 kHz, 0.43 dB peak to peak from DC to 241 kHz. The
transistors followed it (0.51 dB down at 240 kHz at tt in a whole-circuit
run kept outside the project). A z^-1 termination's conductance falls as
cos(pi f / fclk), so no constants give an exact equiripple response and
ripple is the wrong target. ``model/ladder_design.py`` now scales every
trial to a -3 dB point of 280 kHz from the DC gain and pushes out the edge
up to which the gain stays within 0.1 dB peak to peak. A coarse grid of
K2 / K1 and K3 / K1 finds the region (a pattern search started from the
prototype stopped at a 94 kHz edge with one valley), and a pattern search
ends at K = 0.2714, 0.2058, 0.1725 with the edge at 241.2 kHz, two valleys
and three peaks (``tests/test_ladder_design.py``, where the single-valley
constants fail the same test).

Branch gains after the refit
----------------------------

Each cell was rescaled to its new constant with the copies at exactly K
of the storage width, and every branch bench read the branches 1.4 to
3.9 % low (``signoff sim`` of each branch bench at tt, ss and ff, run
folders under build/helpers/ of the working tree before 4c4818d and
b8ec222). The copy has only about 0.24 V across it against about 1.5 V on
the storage device, so channel-length modulation makes its incremental gain
low, by about 2 % at tt and 0.6 % more at ss. Device 2 and the common-mode
node sat at their design values in every cell, so the shortfall was the copy
ratio alone.

============  ==========================  ===========================  ===================
Cell          Widths scaled (tt/ss/ff %)  Trimmed widths               Trimmed (tt/ss/ff %)
============  ==========================  ===========================  ===================
si_int2       -2.3 / -3.0 / -2.0          copies 30.37, sinks 15.08    +0.2 / -0.6 / +0.5
si_int3       -2.0 / -2.7 / -1.7          copies 25.72, sinks 12.86    +0.2 / -0.6 / +0.5
si_int4       -1.9 / -2.5 / -1.6          copies 22.67, sinks 11.37    +0.3 / -0.6 / +0.5
si_int5 fwd   -1.9 / -2.6 / -1.6          copies 20.36, sinks 10.19    +0.3 / -0.7 / +0.6
si_int5 out   -3.2 / -3.9 / -2.9          copies 41.29                 +0.4 / -0.7 / +0.6
============  ==========================  ===========================  ===================

The worst of the p and n sides is given. Each copy was widened with its
cascode, so the cascode keeps its density and the copy its drop, and each
bias sink by the copy's extra current at zero signal.

si_int5's termination needed four attempts. It is read from the decay of
the stored difference, which also holds the cell's own growth a clock.

1. Widths scaled: -4.4, -6.2 and -1.0 % at tt, ss and ff.
2. Copy 20.70, sink 10.36: -0.9, -2.7 and +2.5 %. A Y source at L = 4
   instead of 2 moved it by under 0.5 %, so Y's output conductance is not
   the cause.
3. Cascode doubled to 41.4: -0.2, -1.8 and +3.0 %. Copy 20.57 with that
   cascode centred it (-0.8, -2.4 and +2.4 %), but the 4.8 % spread
   remained.
4. The spread was the bench, not the cell. On cell_bench's ideal phases the
   storage switches' hold steps make a lone cell grow 1.4 % a clock at ss,
   1.0 % at tt and -0.1 % at ff, which the decay reads as termination. On
   clock_gen's phases, with which the dummies were set, the same widths read
   +1.6, +0.9 and +1.9 %, and copy 20.28 with cascode 40.56 and sink 10.14
   gives +0.2, -0.5 and +0.5 %.

si_int1 had the same copy-ratio shortfall and one of its own. In the
sign-off models the current per um rises as fingers narrow: the drawn
storage device's eight 13.5 um fingers carry 4.8 % more than one 108 um
device at the same bias, and the copies' 7.3 um fingers 4.6 % more per um
again. The first branch bench read device 2 through a one-finger replica
and the termination side by side, and gave +2.8 and +3.3 % for the forward
branch and -12.6 and +17.5 % for the termination at tt. With an
eight-finger replica, the termination read from the differential decay and
a reference copy without the step subtracted (a drift of 5 nA over the
decay's two clocks moves the termination by 2 %), the drawn cell read as
follows (forward branch p and n, termination, in %):

1. Widths scaled: -0.6 / -0.3, +1.8 at tt; -1.3 / -0.9, +1.0 at ss;
   -0.2 / 0.0, +2.9 at ff. The sinks left 4 to 6 % of the branch bias on
   the destination.
2. Forward copy 29.48, termination copy 28.74 (the cell's own leak, 2 to
   3 % of K1 a clock, adds to the termination), sinks 15.46 and 15.08:
   -0.1 / +0.2, -0.2; -0.8 / -0.4, -0.8; +0.3 / +0.5, +1.1 (ff out).
3. Forward copy 29.52, termination copy 28.70, sinks 15.43 and 15.01:
   0.0 / +0.3, -0.3; -0.7 / -0.3, -0.9; +0.4 / +0.7, +0.9, with every sink
   within 0.9 % of its bias.

The termination kept under 0.1 % of margin at ss and ff on the bench's
ideal phases. On the ladder's own phases it does not read the same: the
model's block deck (clock_gen's phases) gave si_int1's termination and leak
together +0.64, -0.09 and +1.53 % of K1 at tt, ss and ff in the clean-clone
run of 0236a8d, so at ff the ladder saw it outside 1 % while the row held.
The bench now runs on clock_gen's phases, as si_int5's does, and reads the
forward branch at 0.0 / +0.3, -0.7 / -0.3 and +0.3 / +0.6 % and the
termination at 0.0, -0.6 and +0.7 % with the same widths. The branch
currents at zero signal then read +1.3, +1.3 and +1.9 % of the branch bias
(the copies' current follows device 2's charge steps), so the bias sinks
went from 15.43 and 15.01 to 15.63 and 15.21 um, which leaves -0.15 to
+0.47 % (``signoff sim`` of branch_si_int1 at each corner on the working
tree before the commit that made the change, si_int1 redrawn, its DRC,
LVS and extracted settle passing). The storage
devices stay at eight fingers, because four of 27 um broke the latch-up
rules LU.2 and LU.3 in the redraw, and the Y source, cascode and copy
cascodes were cut to 6, 3 and 3 fingers, which takes the extraction from
188 to 170 transistors.

Passband spread of the model
----------------------------

With every branch within 1 % the model bench read 280.28, 278.90 and
280.43 kHz at tt, ss and ff, inside 280 +- 3 kHz, but a spread from DC to
241 kHz of 0.171, 0.235 and 0.112 dB against 0.17 (``signoff sim`` of the
model bench at each corner on 4513cbd). The branch gains were not the
cause. In the sampled design a leak of each cell at the model's values
shows that si_int2 to si_int4 did it: they grew by 0.09 to 0.19 % a clock
at tt and 0.17 to 0.34 % at ss, which alone takes the design's 0.100 dB to
0.169 dB at tt. The growth is the charge that each storage switch leaves
on its gate, and the rescaled cells carry larger storage devices and caps
than the ones the 2.1 um dummies were set on. With 2.2 um dummies in
si_int2, si_int3 and si_int5 and 2.3 um in si_int4 (whose caps are
smallest) the cells move by -0.07 to +0.08 % a clock at tt, and the model
reads 279.45, 278.04 and 279.53 kHz with 0.105, 0.135 and 0.119 dB (the
same runs on a copy of the tree with the wider dummies, committed as
3e09c09). The wider dummies move what the decay benches read as
termination: si_int5's termination now reads +0.71, +0.05 and +0.93 % at
tt, ss and ff against +0.24, -0.45 and +0.53 % before, still inside 1 %,
and the clean-clone run of 0236a8d gives the same model figures.

si_int1 keeps a loss of its own that the branch rows do not see: device 2
takes 98.4 % of a step on the input pins or straight onto the fold node
(branch bench at tt), while its branches copy device 2 within 0.3 %. The
model counts it in si_int1's copy error (1.6 % at tt, 2.1 and 2.3 % at ss
and ff), and it takes about 0.4 kHz off the -3 dB point.

Passband on transistors
-----------------------

``make passband`` on the cells of 3e09c09 read a -3 dB point of
279.51 kHz and a spread of 0.102 dB from DC to 241 kHz at tt, against the
aim of 280 +- 2 kHz and 0.1 dB (doc/passband.rst). The spread misses by
0.002 dB. Through the passband the transistors sit 0.03 to 0.04 dB below
the design and flat within 0.01 dB, and past the edge about 0.11 dB below,
a residual of the constants of about 0.2 % on average, which is inside
the 1 % that each branch row allows. Holding the spread to 0.1 dB needs the
branches within about 0.3 % (design review, finding 38). It was run once
and not attempted further.
