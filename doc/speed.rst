Simulation speed
================

Every sign-off simulation is one ngspice thread. The whole circuit has 657
transistors, and its time step is set by the clock edges, so its cost
grows with the number of simulated clocks. The figures below are ngspice's own analysis time (``rusage time``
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

Clocks a run
------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Clocks
     - CPU a run (tt, shared)
     - CPU a clock
   * - tone_100k
     - whole circuit
     - 127
     - 976 s
     - 7.7 s
   * - two_tone
     - whole circuit
     - 101
     - 787 s
     - 7.8 s
   * - startup
     - whole circuit
     - 163 (181 before the shorter lead-in)
     - 1,121 s (in make test at a5cb5d1)
     - 6.9 s
   * - settle
     - si_int1 and si_int2 with bias_gen, two copies
     - 8
     - 80 s
     - 10 s
   * - cmfb_loop
     - si_int1 and si_int2, three .ac sweeps
     - none
     - 4 s
     -
   * - headroom
     - si_int1 with bias_gen, two supplies
     - .dc
     - 43 s (tt), 105 s (ss)
     -
   * - branch
     - si_int3 with bias_gen
     - 4
     - 2 s
     - 0.5 s
   * - comparator
     - sense_load and strongarm
     - 202
     - 17 s
     - 0.085 s

The startup bench now releases reset 2.4 us earlier (a 1 us supply ramp)
and reads the trimmed offset at clocks 150 to 154, which cuts 18 of its
181 clocks. The planted si_int3 fault reruns the 4-clock branch bench at
three corners instead of the whole-circuit tone (29 minutes of CI before).
No row, corner or sample was dropped.

CI
--

CI simulates 17 whole-circuit runs: tone_100k and two_tone at three corners,
and startup at three corners and in 8 mismatch samples, about 2,500 clocks
in all, 1,800 of them in startup. signoff runs eight at a time. In the
clean-clone ``.ci/run`` of commit 9d41e71, with si_int1 extracted and KLU,
the three tone_100k runs took 3,098 s of analysis time, the three two_tone
runs 2,456 s and the eleven startup runs 14,691 s, 8.0 to 9.0 s a clock with
eight side by side, against 5.4 to 5.6 s a clock for the same decks with
two or three beside them. The other benches took a few minutes between
them. ``.ci/run`` took about 60 minutes of wall time (04:42 to 05:43 UTC),
with three waves of whole-circuit runs, against the 30 minutes aimed at.
The run time stays on the list of open items (``ci-time``), with the three
attempts in doc/failures.rst.
