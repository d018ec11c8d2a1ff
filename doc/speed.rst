Simulation speed
================

CPU time a run and a simulated clock, one ngspice thread a run, from the
logs of ``signoff sim signoff/skalder.toml BENCH --corner tt`` on this
machine. The plan estimated 2 s of CPU a clock for the whole circuit. The
first whole-circuit run took 6.0 s a clock, three times the estimate, so a
whole-circuit run of 125 to 180 clocks takes 13 to 18 minutes and the
model_agreement run must shrink to one settled period once the model is
built.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Clocks
     - CPU a run
     - CPU a clock
   * - tone_100k
     - whole circuit
     - 127
     - 760 s
     - 6.0 s
   * - two_tone, startup
     - whole circuit
     - 101, 181
     - not yet read from their logs
     - about 6 s (same circuit)
   * - integrate
     - si_int1 with bias_gen
     - about 10
     - under 10 s
     - 0.6 s
   * - settle, cmfb_loop, headroom
     - si_int1 (and si_int2 as neighbour) with bias_gen
     - 6 (settle); .ac and .dc
     - under 30 s
     - 2.8 s (settle)
   * - comparator
     - sense_load and strongarm
     - 202
     - 17 s
     - 0.085 s
   * - dac
     - trim_dac
     - 25
     - 5 s
     - 0.2 s, mostly model loading
   * - sar_cosim
     - trim_io with trim_sar in Icarus
     - 155
     - 7 s
     - 0.05 s

The wall time of ``.ci/run`` on 8 cores is not recorded yet: the first full
run on a clean clone was still in its whole-circuit benches when this page
was written. signoff runs one bench a core, so the whole-circuit runs (tone,
two_tone and startup at three corners, eight mismatch samples of startup and
the planted fault) set it, about 19 runs of 13 to 18 minutes each.
