Crossings of the ranges
=======================

The sign-off corners pair slow process with low supply and cold, and fast
process with high supply and hot. The specification allows every supply
from 1.62 to 1.98 V and every temperature from -40 to 85 C, and the passives
vary apart from the transistors, so each block's shortest bench was also run
once at the four crossings below. ``make crossings`` runs them (config
``benches/crossings.toml``, which adds the four corners to the sign-off
configuration), and CI does not.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_high_rc
     - ff
     - 1.98 V
     - 85 C
     - high

Results
-------

Every block works at every crossing and meets every row that its bench
carries. The figures come from ``make crossings`` on the cells of commit
e3d3af2 (schematic, reltol 2e-4), each the worst of the values that the
bench prints at that crossing.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_low_rc
     - ff_high_rc
   * - bias_lines (bias)
     - -10 to 10 %
     - +3.5 %
     - -2.4 %
     - -3.9 %
     - -2.7 %
   * - clock_gap (clock)
     - at least 2 ns
     - 3.70 ns
     - 4.20 ns
     - 5.65 ns
     - 3.22 ns
   * - clock_early (clock)
     - at least 1 ns
     - 1.47 ns
     - 2.43 ns
     - 2.88 ns
     - 1.56 ns
   * - dac_steps (dac)
     - -10 to 10 nA
     - -1.2 nA
     - -0.6 nA
     - -1.2 nA
     - -0.6 nA
   * - comparator_offset (comparator)
     - -30 to 30 nA
     - 0 nA
     - 0 nA
     - 0 nA
     - 0 nA
   * - trim_sequence (sar_cosim)
     - -40 to 40 nA
     - 19 nA
     - 19 nA
     - 19 nA
     - 19 nA
   * - settle (settle)
     - at most 80 ns
     - 55.1 ns
     - 62.0 ns
     - 52.9 ns
     - 69.1 ns
   * - cm_decay (settle)
     - at most 0.5
     - 0.24
     - 0.30
     - 0.30
     - 0.26
   * - cmfb_phase_margin (cmfb_loop)
     - at least 50 deg
     - 81.8 deg
     - 82.2 deg
     - 83.3 deg
     - 82.4 deg
   * - branch_gain_si_int3 (branch)
     - -5 to 5 %
     - -2.0 %
     - -1.1 %
     - -2.4 %
     - -1.3 %
   * - decision_settle (decision)
     - -10 to 10 nA
     - 0.02 nA
     - 0.31 nA
     - 0.03 nA
     - 0.29 nA
   * - sense_pass_drop (sense_pass)
     - at most 50 mV
     - 0.46 mV
     - 1.03 mV
     - 5.22 mV
     - 0.48 mV
   * - output_compliance (compliance)
     - at least 100 mV
     - 180 mV
     - 463 mV
     - 220 mV
     - 637 mV

The slowest settling is at ff_high_rc (69.1 ns), where the hot cascode's
lower gm meets the larger capacitors, as the plan expected of fast and hot.
The comparator offset reads exactly zero at every crossing, because the
bench's stand-in for si_int5's outputs carries no offset ahead of the
crossing and the direct and crossed ramps mirror each other on the same
decision grid. The sense path's own offset, which the trim cancels, ranges
from -20 to +10 nA there. The sar_cosim bench reads the same 19 nA
everywhere because its sense path is behavioural and only trim_io is on
transistors. The rows of the decision, sense_pass and compliance benches,
and sar_cosim again with the shorter sequence, come from ``signoff sim
benches/crossings.toml BENCH --corner`` with the four crossings on the cells
of d601f1c. The tightest output compliance is at ss_cold_high, on the low
side of the pins' range, which the higher supply lifts toward the next
stage's diode.

The compliance figures above were taken with an ideal 2.54 uA source in
place of trim_dac. From 2930e57 on, the bench runs trim_dac itself at full
trim, whose output conductance narrows the pins' range (at tt 0.16 to
1.01 V instead of 0.02 to 1.21 V), and it has not been run at the crossings
since.

Not run at the crossings: the whole-circuit benches (tone_100k, two_tone,
startup), whose 100 to 160 clocks cost 15 to 20 minutes each, the headroom
bench, whose rows set their own supply, and the noise bench, a stretch
figure.
