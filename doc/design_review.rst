Design review findings
======================

The plan was reviewed before design by reviewers who saw only the
requirements and the plan. Each finding below has its failing case, its
severity, the fix that the plan now carries, and the test or run of this
project that covers it. Where the part that covers it is not built yet, the
row of ``signoff/pending`` that keeps it open is named instead.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The termination of si_int1 steered to its output phase is +K1: a
       local pole at 1.37 and a ladder pole at abs(z) = 1.21.
     - serious
     - Every input enters on the cell's input phase, negative
       coefficients by crossed wires, terminations as crossed z^-1
       branches; K1 to K5 fitted to the sampled-data response.
     - ``tests/test_ladder_design.py`` (poles inside the unit circle,
       0.1 dB ripple and 280 kHz after the fit, and a positive termination
       shown to run away); tone_100k and startup (pending rows
       ``skalder:spec:gain_100k_typical``, ``skalder:spec:offset_trimmed``).
   * - 2
     - One storage capacitance for both phases leaves the other loop at
       k = 0.91 sqrt(r): 84 to 94 ns against 80 ns.
     - serious
     - Each storage capacitor sized for its own phase, and 1 pF
       cap_mim_m3_1 on inn to match the photodiode.
     - settle bench, both phases and both sides (pending row
       ``skalder:spec:settle``).
   * - 3
     - Cascoded sinks on X make the stack VT + 4 Vdsat, which does not
       fit at 1.62 V with VT = 1.17 V (ss, -40 C).
     - serious
     - Single-device sinks on every fold node, at most 0.12 V a term.
     - headroom bench at 1.8 V (locked row) and at 1.62 V (own row
       ``headroom_low_supply``); both pending.
   * - 4
     - The DAC added at the pins after the switch to the sense load, so
       the comparator never saw it and the search ran to an end code.
     - serious
     - trim_dac adds its current at si_int5's output node, ahead of the
       switch.
     - startup bench, offset_after_na (pending row
       ``skalder:spec:offset_trimmed``).
   * - 5
     - A sign-only search over levels (2c - 63) x 40 nA leaves up to one
       full step: 119 nA with the comparator and DAC terms.
     - serious
     - A half-step shift of 40 nA in the sense path during the search.
     - ``tests/trim_sar_tb.sv`` cases at step boundaries (residual in
       -40 to +40 nA), and the offset_trimmed rows (pending).
   * - 6
     - A wait of 32 clocks is 1.65 time constants of the slowest ladder
       mode, so the first decisions were off by up to 88 nA.
     - serious
     - Wait 100 clocks, done at clock 148.
     - ``tests/trim_sar_tb.sv`` (the 148-clock sequence); startup at every
       corner (pending rows ``skalder:spec:trim_clocks``,
       ``skalder:spec:offset_trimmed``).
   * - 7
     - The CMFB loop had no probe port, and device parameters are
       renumbered in an extracted netlist.
     - serious
     - cmfb_out and cmfb_in ports joined in skalder_top; headroom taken
       from the terminals.
     - cmfb_loop and headroom benches (pending rows
       ``skalder:spec:cmfb_phase_margin``, ``skalder:spec:headroom``), and
       on the extracted cell with ``si_int1-layout``.
   * - 8
     - At fixed bias gm falls with temperature, so the slowest settling
       corner is ff at 85 C.
     - serious
     - The 60 ns target holds at the slowest corner, cascade included.
     - settle row at every corner (pending row ``skalder:spec:settle``).
   * - 9
     - Branches float in the nonoverlap gaps and slew out of saturation.
     - minor
     - Make-before-break steering from overlapping phases (p1b, p2b).
     - tone_100k THD (pending row ``skalder:spec:thd_100k``).
   * - 10
     - The two_tone window started with the tones and read 28.6 dB on the
       ideal ladder.
     - minor
     - 10 us of settling before the window.
     - two_tone deck (window from 10 us) and ``tests/test_measure.py``
       (rejection from known tones, both orders).
   * - 11
     - A 40 nA DAC unit cannot come from the integrators' bias by width.
     - minor
     - A long-L leg of bias_gen for the DAC, units sized for 4 nA at the
       31 to 32 carry.
     - offset_trimmed_mismatch (pending).
   * - 12
     - 30 nA out of 10 uA a side needs 0.1 % matching in the sense load.
     - minor
     - Noted in the budget; the load type is chosen in sense_load.
     - comparator_offset_mismatch with 20 samples (pending).
   * - 13
     - CI time rests on an estimate of 2 s of CPU a clock.
     - minor
     - CPU a clock recorded for every bench.
     - ``doc/speed.rst``.
