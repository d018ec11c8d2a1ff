Simulation speed
================

Every sign-off simulation is one ngspice thread. The whole circuit has 819
transistors with the extracted si_int1 (876 before trim_dac's units were
merged, 657 when this note began), and its time step is set by the clock
edges, so its cost grows with the number of simulated clocks. The figures
below are ngspice's own analysis time (``rusage time``
at the end of each deck) from ``signoff sim signoff/skalder.toml BENCH
--corner C --samples 0`` runs, which went side by side with seven to ten
other simulations on 8 cores. That sharing costs about a factor of 1.5 to 2
against a run alone (one 8 MB cache), as CI's runs do too.

Tolerance
---------

reltol is the one lever that moved the figures. On the circuit of commit
4dc3898, before the storage-gate dummies, tone_100k at tt read a gain error
of +2.6243 dB at reltol 1e-3 and +2.6248 dB at 1e-4, with THD of -51.40 and
-51.45 dBc, for 554 s against 1027 s of user CPU time. Once the dummies cancel the
pass switches' charge, though, the stored current rests on a small
difference of two charges, and the Newton tolerance on a held gate (reltol
times about 0.7 V) is larger than that difference. On si_int3 alone the
growth a clock is 1.0031 at reltol 1e-5, 1.0035 at 1e-4 and 1.0032 at 2e-4,
but 0.9992 at 5e-4 and 0.9995 at 1e-3, and a smaller chgtol does not help.
tone_100k at tt read +0.38 dB at reltol 1e-3 and +0.02 dB at 2e-3 (vntol
1e-5) on the same cells. Every sign-off simulation therefore runs at reltol
2e-4, where the cell has converged.

Solver
------

ngspice here uses its Sparse 1.3 solver unless KLU is asked for. On 15
clocks of the whole circuit at tt (tone_100k's deck cut short), Sparse took
88 to 92 s of analysis time, 19 s of it in matrix factoring, and KLU took
65 to 67 s, with 11,031 accepted time points against 11,029 and the same
51,240 iterations. On 30 clocks the output current at 6 us moved by 0.13 nA
of 2.88 uA, and si_int3's growth a clock with no input stayed at 1.0000.
Every sign-off simulation therefore runs with ``klu`` beside reltol 2e-4,
except the noise bench, which names the Sparse solver because KLU breaks
.noise. Two other tolerances were tried on the same 30 clocks and kept out:
trtol 20 shifted si_int3's growth to 0.9994 a clock (enough for about
0.4 dB of gain), and abstol 1e-11 with vntol 1e-5 saved nothing. Device
bypass moved the growth to 0.9992.

Time step
---------

Every whole-circuit deck holds XSPICE devices (trim_sar's d_cosim and its
bridges), and ngspice then lowers trtol from its default of 7 to 1 for the
whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in each log).
The cell benches, on which the tolerances above were set, have no such
device and run at 7. The sign-off sets ngspice's control variable
``xtrtol`` to 7 (``[spice] init`` in signoff/skalder.toml), so every
simulation has the same truncation-error control. The whole-circuit figures
at tt with it are in the next section, beside those of the clean-clone run
of f23dabf at trtol 1.

A cheaper clock
---------------

Three quarters of a whole-circuit clock is device evaluation, so it
follows the number of devices and of Newton iterations. Merging trim_dac's
units cut it by 5 to 18 %, and a longer maximum step that cut another
eighth at tt had to be withdrawn because it moved the figures at ss.

trim_dac had 63 unit sources, one instance a unit, so that every unit drew
its own mismatch. SKY130's models scale the threshold mismatch as
1/sqrt(w l mult), so one instance with ``m = N`` (the current of N units)
and ``mult = N`` (the statistics of their sum) stands for N units. Each bit
now has one source, 6 devices instead of 63, and the whole circuit has
4,337 equations instead of 4,622. The 125-unit diode had ``m`` without
``mult`` and so drew one unit's mismatch for all of its units, which moved
every step together by a sigma of 1.7 %; it now has its ``mult`` too. The
DAC bench at tt with 40 fixed-seed mismatch samples (seeds 1 to 40, run
with ``--samples 40``) shows the bits' statistics unchanged:

.. list-table::
   :header-rows: 1

   * - Figure (sigma over 40 samples)
     - repeated units (3535e0a)
     - one device a bit (0130bb1)
   * - step error at the carry and the half unit
     - 6.48 nA
     - 6.19 nA
   * - output at code 63
     - 4.58 nA
     - 4.28 nA
   * - mean step
     - 0.68 nA
     - 0.09 nA

The mean step's sigma fell because the diode's mismatch is now that of 125
units. On 20 clocks of tone_100k's deck at tt, run side by side by ngspice
directly, the merged DAC took 95 s of analysis time against 116 s, with the
same time points, and its output samples agreed within 0.02 nA.

Maximum step
~~~~~~~~~~~~

Without a fourth argument to ``tran``, ngspice takes the print step (1 ns in
every whole-circuit deck) as its maximum step. Of the 415 accepted time
points of a clock, about 250 lie within 20 ns of the two clock edges, where
clock_gen's phases switch one after another, and about 170 lie between the
edges at the 1 ns cap. With ``tran 1n 18u 0 5n`` the flat parts take about
one point in 10 ns, a clock about 295 points, and tone_100k's 90 clocks take
161,014 Newton iterations instead of 184,495 (12.7 % fewer). The rejected
points (a fifth to a quarter of all) are set by the edges and stay. Raising
itl4 to 30 changed no time point, so no point is rejected for want of
iterations.

The whole circuit's figures move whenever the step sequence changes, even
between settings of equal accuracy. The numerical differences enter in the
first clocks and then ride the ladder's slowest modes, so a window from
clock 40 still holds a few nA of them. The full tone_100k deck at tt, run
by ngspice directly with each maximum step, read:

.. list-table::
   :header-rows: 1

   * - Maximum step
     - gain_error_db
     - thd_dbc
     - Newton iterations
   * - 0.9 ns
     - -0.0155
     - -58.86
     - 187,801
   * - 1 ns
     - -0.0352
     - -59.52
     - 184,495
   * - 1.1 ns
     - -0.0311
     - -60.90
     - 185,177
   * - 3 ns
     - -0.0382
     - -61.31
     - 167,164
   * - 5 ns
     - -0.0281
     - -60.35
     - 161,014
   * - 10 ns
     - -0.0282
     - -60.06
     - 161,196

The first three are equally accurate settings, so at tt the figures' own
numerical resolution is about 0.02 dB of gain and 2 dB of THD near
-60 dBc, and every longer step lies inside that spread. The startup deck
at tt read an untrimmed offset of -7.40, -6.95 and -7.56 nA, a trimmed
offset of 12.63, 12.98 and 12.40 nA, trim_clocks of 113.089, 113.089 and
113.088, and a worst storage bias of 2.55, 2.58 and 2.63 % with maximum
steps of 1, 1.1 and 5 ns. The 5 ns run took 233,902 iterations against
265,059.

At tt, then, a 5 ns step looked safe, and the clean-clone run of 12042cd
ran every whole-circuit deck with it. That run passed, but tone_100k at ss
read THD of -53.75 dBc against -58.2 dBc before. The same deck at ss, run by
ngspice directly, shows that the step is the cause:

.. list-table::
   :header-rows: 1

   * - Maximum step at ss
     - gain_error_db
     - thd_dbc
   * - 0.9 ns
     - +0.0608
     - -57.96
   * - 1 ns
     - +0.0458
     - -58.18
   * - 1.1 ns
     - +0.0514
     - -57.10
   * - 2 ns
     - +0.0525
     - -58.80
   * - 3 ns
     - -0.1354
     - -48.44
   * - 5 ns
     - -0.0240
     - -53.75

At ff, 1 and 3 ns read -0.1555 and -0.1356 dB with -61.26 and -61.40 dBc.
Why a longer step goes wrong at ss was not found, and which step lengths
do so is not predictable from tt (2 ns was fine at ss and moved tt's
output by 29 nA over 20 clocks). Every whole-circuit deck is therefore back at the print
step of 1 ns as its maximum step, and the 1 ns figures at ss equal those
of the landed tree. A 5 ns step on the comparator bench moved one trip
point by a whole ramp step (39.7 to 49.7 nA), because its trip lies on the
edge of a 10 nA step, so that bench was never changed.

The settling bench ran at a fixed 0.05 ns step. At 0.2 ns it reads
66.26 ns of settling against 66.27 ns, in 46 s of CPU against 166 s.

Side by side
~~~~~~~~~~~~

tone_100k at tt through ``signoff sim signoff/skalder.toml tone_100k
--corner tt``, three runs of the landed tree (3535e0a) and three of c14ebe9
(the merged DAC units and the 5 ns step that was later withdrawn), all six
at once on 8 cores:

.. list-table::
   :header-rows: 1

   * - Pair
     - 3535e0a analysis time
     - c14ebe9 analysis time
     - Ratio
   * - 1
     - 559.9 s
     - 376.3 s
     - 0.67
   * - 2
     - 541.2 s
     - 427.5 s
     - 0.79
   * - 3
     - 605.0 s
     - 459.6 s
     - 0.76
   * - all
     - 1,706.1 s
     - 1,263.4 s
     - 0.74

Each old run read a gain error of -0.0361 dB, THD of -60.00 dBc and a model
error of -0.0853 dB, and each new one -0.0281 dB, -60.35 dBc and
-0.0934 dB, with 1.8379 mW in both.

The three pairs that count are those of the landed tree (3535e0a) and the
tree with the merged DAC alone (2fce7c6), again all six at once on 8 cores:

.. list-table::
   :header-rows: 1

   * - Pair
     - 3535e0a analysis time
     - 2fce7c6 analysis time
     - Ratio
   * - 1
     - 588.9 s
     - 563.2 s
     - 0.96
   * - 2
     - 578.0 s
     - 570.3 s
     - 0.99
   * - 3
     - 587.3 s
     - 539.9 s
     - 0.92
   * - all
     - 1,754.2 s
     - 1,673.4 s
     - 0.95

Earlier the same two decks read 0.86 as one pair (588.7 s against
507.5 s) and 0.82 on 20 clocks (116 s against 95 s), so the saving of the
merged units lies between 5 and 18 % by how the machine is loaded, and a
clock of the final tree costs about 0.85 to 0.95 of the landed tree's,
short of the 0.8 aimed at (pending row ``clock-cost``).

two_tone's start
~~~~~~~~~~~~~~~~

two_tone used to ramp its tones in over 2 us and read its window from
clock 50, 99.5 clocks a run. It now starts both tones at t = 0 with a
correction over the first 20 clocks, fitted in the sampled design to what
the start leaves in the 100 kHz and 1 MHz bins of a window from clock 25,
so a run is 75 clocks. The 1 MHz output is only about 2 nA, so the reading
is sensitive to anything else in the window. In the sampled design the
window reads within 0.01 dB of the steady rejection at K scales of 1.0,
0.98 and 0.96 (``tests/test_ladder_design.py``), with a correction that
peaks at 0.15 uA.

On transistors the cells ring by themselves when they start from the DC
operating point: with no tones the output moves by up to about 16 nA and
settles by about clock 45, at tt and at ff. That ring, not the tones' own
start, sets how early a window can begin. The decks below were run by
ngspice directly on the netlists of ``signoff sim`` runs of 0130bb1, with
the 5 ns maximum step that was later withdrawn (Maximum step) unless the
row says otherwise; the steady figures are windows from clocks 95 to 119
of runs to 33.9 us (1 ns maximum step, the start fitted to clock 20).

.. list-table::
   :header-rows: 1

   * - Window from clock
     - tt
     - ff
   * - 20 (a correction fitted to it)
     - 63.27 dB
     - 60.58 dB
   * - 25 (a correction fitted to it)
     - 63.63 dB
     - 61.95 dB
   * - 30 (a correction fitted to it)
     - 63.14 dB
     - 64.03 dB
   * - 25, with the 1 ns maximum step of the committed deck
     - 63.88 dB
     - 61.89 dB
   * - 50, the old 99.5-clock bench (0130bb1)
     - 63.91 dB
     - 63.82 dB
   * - steady
     - 62.98 dB
     - 62.82 dB

Only the window from clock 25 lies within 1 dB of the steady figure at
both corners, with either step (at ss the committed deck reads 63.60 dB),
and the old bench read about 1 dB high at both. At ss one
run to 33.9 us with the window-25 correction and the 5 ns step read 62.17 dB
from clock 25, and 62.53 to 64.13 dB in six windows from clocks 95 to 119
(63.2 dB on average): at ss even the steady windows spread by 1.6 dB,
because a few tenths of a nA of numerical error is a large part of a 2 nA
output.
Going later than clock 25 does not help by itself: the ring and the
numerical spread of a few nA (Maximum step) still move the reading by a
dB or more until about clock 45.

Whole-circuit runs
------------------

Each whole-circuit run now simulates only the clocks that its figures need.
The runs below are ``signoff sim signoff/skalder.toml BENCH --corner tt
--samples 0`` on the working tree committed as 736cb39 (xtrtol 7, the
verilated SAR, the LVT pass gates), four whole-circuit runs side by side
with up to six cell runs beside them, so their CPU a clock (15 to 16 s) is
about twice that of a quiet machine.

startup runs 111 clocks instead of 163. trim_sar waits 66 clocks and
finishes on clock 97 (``tests/trim_sar_tb.sv``), the deck reads the
untrimmed offset over the five clocks before cal rises and the trimmed
offset over the five clocks from the first whole clock after trim_done, and
the record ends half a clock after its last read. At tt it read 12.36 nA
trimmed, 97.09 clocks and -4.1 % of storage bias (12.6 nA, 147.09 clocks and
-4.12 % in the clean-clone run of f23dabf), and the untrimmed offset of
-7.28 nA stayed within 10 nA of its final figure from clock 20 on
(``offset_settled_clock``), 45 clocks before the end of the wait. It took
1,775 s of analysis time.

two_tone keeps its stimulus and window (10 us of settling, samples from
10.09 us) and ends at 19.9 us, just after its last sample, instead of
20.2 us: 99.5 clocks. At tt it read 62.21 dB (62.2 dB at f23dabf), in
1,575 s.

tone_100k had a 5 us soft start and its one-period window from 15.09 us,
127 clocks. A window from 10 us with that start would leave the ladder's
slowest modes (radius 0.927, 269 kHz) in the record: the sampled design
reads -53.8 dBc of transient in the harmonic bins there, against -68.5 dBc
from 15 us. The tone now starts at full amplitude at t = 0, and a correction
current over clocks 1 to 29 (``benches/tone_start.inc``, written by
``model/ladder_design.py``) drives the ladder's state to the tone's steady
state. It is fitted over uniform K scales of 0.95 to 1.01, because the
transistors' constants differ from the design's by a few percent, and it
peaks at 3.2 uA. In the sampled design the window from clock 35 then holds
-73 dBc or less of transient at scales of 0.96 to 1.0
(``tests/test_ladder_design.py``), and the run is 85 clocks. Both decks at
tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - 5 us soft start, window from 15.09 us (127 clocks)
     - corrected start, window from 7.09 us (85 clocks)
   * - gain_error_db
     - -0.0376 dB
     - -0.0410 dB
   * - thd_dbc
     - -57.80 dBc
     - -59.31 dBc
   * - power_mw
     - 1.7403 mW
     - 1.7403 mW
   * - analysis time
     - 1,951 s
     - 1,364 s

The gain moved by 0.003 dB. THD moved by 1.5 dB, more than the 1 dB by
which a cut lead-in may move it, and the long run is the one that carries
the transient. Subtracting the sampled design's own transient at a K scale
of 0.981 (the transistors' uniform scale at tt) from each window gives
-58.77 dBc for the long run and -59.16 dBc for the corrected one, 0.4 dB
apart; at scales of 0.97 and 0.99 the two read -59.54 and -59.59 dBc, and
-58.24 and -58.95 dBc. The corrected window read -59.19 to -60.29 dBc with
its start moved between clocks 30 and 35, and the long one -57.80 to
-58.02 dBc between 14.69 and 15.29 us. So the corrected start is kept, and
the THD figures of earlier runs held up to about 1 dB of the ladder's
transient.

Clocks a run
------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Clocks
   * - startup
     - whole circuit
     - 127 with the refitted ladder's 82-clock wait (111 with the first
       66-clock wait, 163 before the shorter sequence)
   * - tone_100k
     - whole circuit
     - 90 with the window from clock 40 (85 from clock 35, 127 before the
       corrected start)
   * - two_tone
     - whole circuit
     - 75 with the corrected start (99.5 before, 101 earlier)
   * - settle
     - si_int1 and si_int2 with bias_gen, two copies
     - 8
   * - branch_si_int1 to branch_si_int5
     - one cell with bias_gen (si_int1 and si_int5 with clock_gen too)
     - 4 to 5
   * - comparator
     - sense_load and strongarm
     - 202
   * - decision
     - sense_load, strongarm, trim_dac and trim_io
     - 21
   * - compliance
     - si_int5, bias_gen, trim_dac and sense_load, pins swept in 10 mV
       steps
     - .dc (7 to 10 s)

CI simulates 17 whole-circuit runs: startup at three corners and in 8
mismatch samples (1,397 clocks), tone_100k and two_tone at three corners
(270 and 225 clocks), 1,892 clocks in all (1,967 with the 99.5-clock
two_tone, 1,775 with the first constants, about 2,466 before the shorter
sequence).

CI
--

The clean-clone ``.ci/run`` of d6a5ffb (8 cores, empty HOME) took 4,320 s
of wall time (72 minutes), against the 30 minutes aimed at and the 60 of
the plan's budget. ``../shared/tools/run-cost`` on its build/signoff gives
1,776 whole-circuit clocks and 25,433 s of analysis time in all runs:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Clocks a run
     - Analysis time a run
   * - startup
     - tt, ss, ff and 8 samples
     - 111
     - 964 to 1,863 s
   * - tone_100k
     - tt, ss, ff
     - 85
     - 1,345 to 1,375 s
   * - two_tone
     - tt, ss, ff
     - 100
     - 1,512 to 1,607 s

With eight whole-circuit runs side by side a clock cost 13 to 17 s of
analysis time on this day, about twice the 8 to 9 s of the run of 9d41e71,
and the last startup sample ran alone at 8.7 s a clock. The signoff spec
stage took 3,918 s. The tone and two_tone runs went first and startup
after them, so three startup samples ran in a last wave of their own.
Listing startup first in signoff/skalder.toml did not change that order:
the clean-clone run of e3454db also started the six tone runs first. For a 2-core machine, run-cost estimates 81 minutes for
the whole-circuit runs at 5.5 s a clock two at a time. The other benches
took 2,366 s of wall time between them (si_int1's own configuration 319 s,
the settle bench 256 to 309 s a run), against the 1,500 s of CPU that the
budget allows them, so a 2-core run would take about 100 minutes, inside
the 120 minutes of a landing but with little to spare. The 30 minutes on 8 cores stay open (``ci-time`` in
``signoff/pending``).

The clean-clone ``.ci/run`` of e3454db (the wider pass gates and the
compliance bench) took 4,706 s (78 minutes) on 8 cores, with the same 1,776
whole-circuit clocks and 26,704 s of analysis time in all runs.

The clean-clone ``.ci/run`` of e844a3a (empty HOME, 8 cores), the first with
the model, the logic bench and the flow, took 1,980 s (33 minutes), with
SIGNOFF PASS on both configurations. The same 1,776 whole-circuit clocks ran
at 6.1 to 6.7 s a clock side by side (startup 675 to 740 s of analysis a
run), about half the cost of the days above. The new benches added little:
model 97 to 104 s of wall time a corner, tone_100k's model part about the
same after its 85 transistor clocks (602 to 665 s a run in all), logic 23 s,
flow 67 s, and the three faults 128 s together. ``../shared/tools/run-cost``
counts 1,521 clocks with their analysis time (9,326 s), 70 minutes for them
on 2 cores at 5.5 s a clock, and 99 minutes for the whole sign-off stage
with the other runs' 3,569 s of wall time. It reads tone_100k by wall time
only, because the command bench writes its own log. The 30 minutes are
still missed by 3 minutes, and the 2-core estimate sits at the budget's
100 minutes, so ``ci-time`` stays open.

The clean-clone ``.ci/run`` of 58e494c (documents only changed since
e844a3a, the same figures to the last digit) took 2,967 s (49 minutes) on a
busier machine: startup ran at 705 to 1,065 s of analysis a run, 12,920 s
of analysis time in all runs that print it, and ``run-cost`` estimates
110 minutes for the whole sign-off stage on 2 cores, past the budget's 100,
because the other runs' wall time rose to 4,870 s.

The clean-clone ``.ci/run`` of 6967883 (documents only) took 2,754 s
(46 minutes). That of bf43118, where tone_100k and the model bench share
one deck runner (``benches/spice_deck.py``) and the reset test runs once,
in the logic bench, took 2,474 s (41 minutes) with SIGNOFF PASS on both
configurations and the same figures to the last digit (cutoff 274.608,
273.582 and 276.347 kHz, model_agreement -0.0872, -0.0706 and +0.0063 dB
at tt, ss and ff). ``run-cost`` counts 1,521 clocks with 9,766 s of
analysis time, 70 minutes for them on 2 cores at 5.5 s a clock, and
estimates 103 minutes for the whole sign-off stage with the other runs'
3,981 s of wall time, so ``ci-time`` stays open.

The clean-clone ``.ci/run`` of eeaf3a9 (the model compiled through one
function for the model bench, the records and the plots, with the same
figures to the last digit) took 2,214 s (37 minutes), SIGNOFF PASS on both
configurations. ``run-cost`` counts 8,940 s of analysis time and estimates
101 minutes for the whole sign-off stage on 2 cores with the other runs'
3,745 s of wall time.

The clean-clone ``.ci/run`` of 0236a8d, the first with the refitted ladder
(the 82-clock wait, startup at 127 clocks, tone_100k's window from clock
40, five branch benches and the model's passband rows), took 2,034 s (34
minutes), SIGNOFF PASS on both configurations. ``run-cost`` counts 1,697
whole-circuit clocks in the runs that print their analysis time, 8,729 s of
analysis time in all, 78 minutes for those runs on 2 cores at 5.5 s a
clock, and 105 minutes for the whole sign-off stage with the other runs'
3,277 s of wall time (tone_100k's three runs, which print no analysis time
of their own, are counted there by their wall time of about 520 s each).
The startup runs cost 4.4 to 5.8 s a clock with eight side by side, well
below the 7 to 17 s of earlier days, so the 34 minutes say more about the
machine that day than about the tree. ``ci-time`` stays open.

The clean-clone ``.ci/run`` of 30ad1af (documents and the model's K reader
changed since 0236a8d) took 1,787 s (30 minutes), SIGNOFF PASS on both
configurations with the same figures. ``run-cost`` counts 7,690 s of
analysis time and estimates 104 minutes for the whole sign-off stage on 2
cores with the other runs' 3,160 s of wall time.

The clean-clone ``.ci/run`` of a3a65c0 (si_int1's branch bench on
clock_gen's phases and its bias sinks trimmed there) took 1,599 s (27
minutes), SIGNOFF PASS on both configurations. ``run-cost`` counts the same
1,697 clocks, 6,670 s of analysis time, and estimates 102 minutes for the
whole sign-off stage on 2 cores with the other runs' 2,916 s of wall time.

The clean-clone ``.ci/run`` of 12042cd (the merged DAC units, the 5 ns
maximum step that was then withdrawn, two_tone at 75 clocks, the settling
bench at 0.2 ns, the compliance bench with trim_dac) took 2,619 s (44
minutes) on a slow day, SIGNOFF PASS on both configurations. startup ran
at 676 to 1,088 s of analysis a run, against 480 to 798 s at a3a65c0.
``run-cost`` counted 1,619 clocks with their analysis time and 4,749 s of
the other runs' wall time (tone_100k's three runs 2,750 s of it), and
estimated 110 minutes for the whole sign-off stage on 2 cores with
``--alone 5.23``.

The clean-clone ``.ci/run`` of 816fb51 (the same with every whole-circuit
deck back at a 1 ns maximum step) took 1,940 s (32 minutes), SIGNOFF PASS
on both configurations. ``run-cost`` counts the same 1,619 clocks, 8,322 s
of analysis time and 3,368 s of the other runs' wall time. The 2-core
estimate needs S, the seconds a clock of tone_100k alone on this machine,
and two runs of the same deck alone on the same day gave 470.5 and
588.7 s of analysis time (5.23 and 6.54 s a clock; the landed tree's deck
alone took 537.6 s between them). With ``--alone 5.23`` the whole sign-off
stage comes to 99 minutes on 2 cores, and with ``--alone 6.54`` to 116,
against the budget's 100. The other runs, tone_100k's aside, took 1,868 s
of wall time side by side against the budget's 1,500 s of CPU (the
comparator's 23 runs, the model, headroom, settle and flow most), and
tone_100k's three runs 1,499 s. The 30 minutes are missed by 2, and the 2-core budget holds only on
the faster of the two measures of S, so ``ci-time`` stays open.

The main job
------------

``make main`` runs ``tools/main_job.py``, which starts ``signoff sim
signoff/skalder.toml BENCH --corner tt --samples 0 --out build/main/BENCH``
for startup and tone_100k at the same time, so the job takes as long as
startup alone. While they run, it prints the simulated time of each every
15 s::

    [6:30] startup 14.8 of 22.2 us, tone_100k 14.9 of 17.0 us

At the end it prints every ``[[spec]]`` row of signoff/skalder.toml and the
files it includes whose figure belongs to one of the two benches, skipping
mismatch rows and rows at other corners or conditions. Each value is taken
from signoff's ``spec/values.csv`` and judged against the row's own limits.
A row that is missing or missed fails the job unless signoff/pending lists
it, and so does a run that crashed or left none of its rows a value.

ngspice writes no progress of a transient run from a ``.control`` block in
batch mode. Its "Reference value" line is printed only when the data go to
a rawfile, and signoff's ``.spiceinit`` sets ``norefvalue`` as well, so the
log holds nothing between the initial transient solution and the end of the
run. Each of the two decks therefore has ``trace time`` just before its
``tran`` line, which makes ngspice write a ``time:`` line into the log at
every accepted time point (46,391 lines and 4.1 MB for startup, 35,926 lines
and 3.2 MB for tone_100k). The script reads the last 4 kB of the newest
``*.log`` under ``build/main/BENCH/spec/BENCH`` that holds such a line, and
the stop time from the last ``tran`` line of the deck beside it (the deck of
the same name, else the newest deck with a ``tran`` line). A command bench
that runs ngspice on its own decks in that folder is read the same way, as
long as its decks trace ``time`` too.

The trace leaves the simulation alone. Runs of commit 76e41e8 (without the
line) and of bf42339 and 846437e (with it) wrote byte-identical
``offset_before.dat``, ``storage_bias.dat``, ``tone_100k.dat`` and
``values.csv`` files, and their logs differ only in the trace lines and the
analysis time. On 25 clocks of tone_100k run side by side, the deck with
the trace took 139 s of analysis time and the one without it 152 s, so its
cost is below the spread of a shared machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - startup analysis time
     - tone_100k analysis time
   * - two ``signoff sim`` runs of 76e41e8 side by side, no other load
     - 6 min 39 s
     - 393 s (3.5 s a clock)
     - 278 s
   * - ``make main`` at bf42339, beside another job's simulations (load 4 to 6)
     - 9 min 48 s
     - 582 s (5.2 s a clock)
     - 433 s
   * - ``make main`` at 846437e, beside one other simulation (load 3 to 4)
     - 8 min 09 s
     - 484 s (4.4 s a clock)
     - 380 s
   * - ``make main`` at e844a3a, tone_100k now a command bench that also runs the
       model's block simulations (about 90 s after its 85 clocks), beside
       ``make records`` and ``make plots``
     - 8 min 20 s
     - (not printed by the job)
     - (not printed by the job)

From e844a3a on, tone_100k's line stays at 17.0 of 17.0 us while the model's
block simulations run, and startup still sets the job's wall time.

The wall time is set by startup's 111 clocks, and tone_100k ends one to two
minutes earlier. The job meets the 10 minutes aimed at on 8 cores, with
about 3 minutes to spare on a quiet machine and only just when other
simulations share it. Both ``make main`` runs printed these figures at tt:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Value
     - Limit
     - Result
   * - gain_100k_typical, gain_100k
     - tone_100k.gain_error_db
     - -0.0397 dB
     - -0.5 to 0.5 dB
     - met
   * - thd_100k
     - tone_100k.thd_dbc
     - -58.83 dBc
     - at most -40 dBc
     - met
   * - power
     - tone_100k.power_mw
     - 1.7403 mW
     - at most 3.6 mW
     - met
   * - offset_trimmed
     - startup.offset_after_na
     - 12.531 nA
     - -100 to 100 nA
     - met
   * - trim_clocks
     - startup.trim_clocks
     - 97.089 clocks
     - at most 200 clocks
     - met
   * - offset_untrimmed
     - startup.offset_before_na
     - -7.2431 nA
     - none (stretch)
     - printed
   * - bias_hold
     - startup.bias_error_pct
     - -4.08 %
     - -10 to 10 %
     - met
   * - model_agreement
     - tone_100k.model_error_db
     - none
     - -0.3 to 0.3 dB
     - missing, pending (the model is not built)
