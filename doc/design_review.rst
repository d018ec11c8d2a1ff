Design review findings
======================

The plan was reviewed before design by reviewers who saw only the
requirements and the plan (findings 1 to 13). The first whole-circuit join
was then read and one deck of it run (14 to 19), and the changed plan was
reviewed again (20 to 24, and the two cases A and B of a second reading).
The missing noise bench (C) was taken up with the repairs. The landed
whole circuit was then read at its corners and the changed plan reviewed
once more (25 to 33), and the ladder's constants were refitted after a
review of the sampled design and of the plan that followed (34 to 41).
Each finding below has its failing case, its severity, the fix, and the test
or run of this project that covers it. Where the part that covers it is not
built yet, the row of ``signoff/pending`` that keeps it open is named
instead.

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
       shown to run away); tone_100k (gain_100k at every corner) and startup
       (offset_trimmed).
   * - 2
     - One storage capacitance for both phases leaves the other loop at
       k = 0.91 sqrt(r): 84 to 94 ns against 80 ns.
     - serious
     - Each storage capacitor sized for its own phase, and 1 pF
       cap_mim_m3_1 on inn to match the photodiode.
     - settle bench, both phases and both sides, at every corner.
   * - 3
     - Cascoded sinks on X make the stack VT + 4 Vdsat, which does not
       fit at 1.62 V with VT = 1.17 V (ss, -40 C).
     - serious
     - Single-device sinks on every fold node, at most 0.12 V a term.
     - headroom bench at 1.8 V (locked row) and at 1.62 V (own row
       ``headroom_low_supply``); its figure is reworked under finding 15.
   * - 4
     - The DAC added at the pins after the switch to the sense load, so
       the comparator never saw it and the search ran to an end code.
     - serious
     - trim_dac adds its current at si_int5's output node, ahead of the
       switch.
     - startup bench, offset_after_na (offset_trimmed).
   * - 5
     - A sign-only search over levels (2c - 63) x 40 nA leaves up to one
       full step: 119 nA with the comparator and DAC terms.
     - serious
     - A half-step shift of 40 nA in the sense path during the search.
     - ``tests/trim_sar_tb.sv`` cases at step boundaries (residual in
       -40 to +40 nA); the logic bench's ``tests/trim_sar_model_tb.sv``
       around the model, 1,082 cases at every decision threshold and at
       fixed-seed offsets (rows sar_bench and sar_bench_cases); and the
       offset_trimmed rows.
   * - 6
     - A wait of 32 clocks is 1.65 time constants of the slowest ladder
       mode, so the first decisions were off by up to 88 nA.
     - serious
     - A wait long enough for the slowest mode. First 100 clocks with
       done at clock 148, now 66 clocks from the sampled design (finding
       26) with done at clock 97.
     - ``tests/trim_sar_tb.sv`` (the sequence clock by clock); the logic
       bench around the model, whose offsets settle through the ladder
       during the wait and whose unsettled decisions it lists (sar_bench);
       ``tests/test_ladder_design.py`` (the wait in the RTL covers the
       sampled design's slowest entry); startup at every corner and in 8
       samples (trim_clocks, offset_trimmed, and offset_settled_clock,
       printed).
   * - 7
     - The CMFB loop had no probe port, and device parameters are
       renumbered in an extracted netlist.
     - serious
     - cmfb_out and cmfb_in ports joined in skalder_top; headroom taken
       from the terminals.
     - cmfb_loop and headroom benches (cmfb_phase_margin, headroom), and on
       the extracted cell with ``si_int1-layout`` (pending).
   * - 8
     - At fixed bias gm falls with temperature, so the slowest settling
       corner is ff at 85 C.
     - serious
     - The 60 ns target holds at the slowest corner, cascade included.
     - settle row at every corner.
   * - 9
     - Branches float in the nonoverlap gaps and slew out of saturation.
     - minor
     - Make-before-break steering from overlapping phases (p1b, p2b).
     - tone_100k THD (thd_100k).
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
   * - 14
     - The ladder's common mode latched: first storage devices at 1 to
       7 uA, second at 28 to 57 uA, against 17 to 35 uA, because every
       crossed pair is +K for the common mode and the CMFB corrected about
       0.15 a phase.
     - serious
     - The whole fold-node sink of each cell is one short device on the
       CMFB line (a correction near 1.5 a phase), the refresh level comes
       from a short-device reference (vbs), and the input means are
       steered with their currents.
     - Own rows ``bias_hold`` (startup's bias_error_pct, every corner) and
       ``cm_decay`` (settle bench, met once the refresh runs on both phases);
       cmfb_loop. The failures note "Common mode of the ladder" gives the
       40-clock run.
   * - 15
     - The headroom figure measures the supply sensitivity of the bias
       lines: 7.1 mV at 1.8 V and 6.7 mV at 1.62 V.
     - serious
     - The knee of the copied signal at the cell's in-ladder state peaks
       (9.0 uA a side), the supply at which the difference of the two
       copies has fallen by 1 %.
     - headroom bench, rows ``headroom`` (1.8 V) and ``headroom_low_supply``
       (1.62 V) at ss. The two read 279.6 and 105.8 mV, 173.7 mV apart
       (``signoff sim signoff/skalder.toml headroom --corner ss``).
   * - 16
     - The sense path's offset (diode load and StrongARM, 100 to 230 nA
       under mismatch) cannot be sized below 30 nA.
     - serious
     - Two searches, sense inputs direct and crossed, codes combined.
       The crossing sits in sense_load ahead of the half-step shift.
     - comparator bench (rows ``comparator_offset`` and
       ``comparator_offset_mismatch``, 20 samples), ``tests/trim_sar_tb.sv``
       (4,693 searches over five sense offsets), the logic bench around the
       model (sense offsets up to +-600 nA, sar_bench) and startup (rows
       ``offset_trimmed`` and ``offset_trimmed_mismatch``).
   * - 17
     - CI simulated about 2,800 whole-circuit clocks at reltol 1e-4 and
       took 64 to 174 minutes.
     - serious
     - reltol 2e-4, where the stored currents have converged, the KLU
       solver (a quarter less CPU a clock, measured in ``doc/speed.rst``),
       the startup record cut to the clocks it reads, and the planted si_int3
       fault aimed at a 4-clock cell bench instead of the whole-circuit tone.
     - ``doc/speed.rst`` with the wall time of ``.ci/run``; still over 30
       minutes (pending row ``ci-time``).
   * - 18
     - bias_gen's PMOS booster is positive feedback of gain 0.75, so each
       mirror error is multiplied by four.
     - minor
     - Plain mirrors of gain 4 from a 10 uA diode of iref's own, the vbn
       diode and its legs cascoded to the fold-node level.
     - Own rows ``bias_lines`` (bias bench, every line at tt, ss and ff)
       and ``bias_lines_mismatch`` (8 samples), and ``bias_hold``.
   * - 19
     - The integrator cells were written by a script, with the reasons
       for sizes on side p only.
     - minor
     - Hand-written cells; ``model/size_integrators.py`` prints the sizing
       table and writes no netlist.
     - The cells themselves and the script's table.
   * - 20
     - Bias sinks left on the fold node while their currents are steered
       away are integrated (10 uA a phase in si_int1 from the input means).
     - serious
     - Every sink that cancels a steered current sits on the source side
       of its steering pair: branch biases at the copies, the input means
       on the pins of si_int1.
     - Own row ``bias_hold``.
   * - 21
     - Half of the fold-node sink under CMFB control cannot give a
       correction of 1.5 a phase.
     - serious
     - The whole sink under CMFB control as a short device.
     - Own row ``bias_hold``; cm_decay in the settle bench.
   * - 22
     - With both pass switches open, the CMFB loop through Y has about
       17 degrees of margin and rings in the gaps.
     - serious
     - A series switch in each sense path, open with the pass switches
       (pse from clock_gen).
     - cmfb_loop, sampling and gap states (row
       ``cmfb_phase_margin``).
   * - 23
     - A plain mean of the two search codes cancels the half-step shift
       and leaves -80 to 0 nA.
     - serious
     - Final code (c1 + c2 + 1)/2 in half units, with a half unit in the
       DAC.
     - ``tests/trim_sar_tb.sv`` (the residual within (-40, 40) nA for every
       offset in 5 nA steps, five sense offsets), the logic bench's cases
       at every decision threshold around the model (sar_bench), the own
       rows ``trim_sequence`` (sar_cosim) and ``dac_steps`` (the half
       unit's step), and startup.
   * - 24
     - The comparator bench's single trip point is the raw sense offset,
       so it fails once the offset is cancelled in the search.
     - serious
     - The bench ramps direct and crossed (+-1000 nA, 10 nA a clock) and
       reports the mean trip point. A pass with no trip prints nothing, so
       the row fails.
     - comparator bench, rows ``comparator_offset`` and
       ``comparator_offset_mismatch``.
   * - A
     - Bias sinks stay on the fold node while their currents are steered
       away, so bias is integrated (second reading of the plan).
     - serious
     - As finding 20.
     - Own row ``bias_hold``.
   * - B
     - Whether outp and outn carry the signal for the whole clock or for
       one phase was not defined.
     - minor
     - si_int5's output copies stay on the pins in both phases (they are
       not steered). The output is valid from the end of p2, when device 2
       of si_int5 has settled, through p1, and every bench reads it at the
       end of p1. The README states this interval.
     - tone_100k and startup read at the end of p1 of each clock.
   * - C
     - No noise bench: the stretch row dynamic_range had no figure.
     - minor
     - .noise on si_int1 at each held sampling phase, the gate noise above
       half the clock referred to the input and taken as a sampled kT/C
       estimate, labelled as such.
     - noise bench (stretch row ``dynamic_range``, printed, 42.4 dB at tt
       against 60 dB; the fold-node sinks give about 65 % of the noise).
   * - 25
     - The ladder's constants read about 2 % low on transistors, so the
       -3 dB point sits near 272.6 to 275.9 kHz against 280 kHz, which the
       rows at 100 kHz and 1 MHz do not see.
     - serious
     - Every branch within 1 % of its K at every corner, trimmed by width
       against a branch bench on each cell.
     - A branch bench on every cell with its own row
       (``branch_gain_si_int1`` to ``branch_gain_si_int5``, every branch
       and termination within 1 %, si_int1 on its extraction) and the
       bias sinks' own rows (``branch_sinks_si_int1`` to
       ``branch_sinks_si_int5``); the model's ``model_cutoff_refit`` and
       ``model_passband_spread`` rows (finding 34).
   * - 26
     - The 11 start-up runs of 163 clocks took 14,600 of 19,928 s of
       whole-circuit analysis, so CI could not land on 2 cores.
     - serious
     - A 66-clock wait from the sampled design (a 4 sigma offset at each
       cell comes within 10 nA after 51 to 66 clocks) and 2-clock slots,
       so trim_done rises on clock 97 and startup runs 111 clocks.
     - ``model/ladder_design.py --wait`` (``make wait``) with its tests,
       ``tests/trim_sar_tb.sv``, startup (trim_clocks, offset_trimmed at
       every corner, offset_trimmed_mismatch in 8 samples, and the printed
       offset_settled_clock), ``doc/speed.rst``.
   * - 27
     - The first decision was taken while the idle sense diodes charged,
       an error of fixed sign after cal rises.
     - serious
     - cal rises with the DAC at mid-code 4 clocks before the first slot,
       and the crossing gets the same 4 clocks.
     - decision bench, own row ``decision_settle`` (every corner); the
       bench also prints the error after 1 to 5 clocks, -13 to -16 nA
       after one clock at tt and ff.
   * - 28
     - The CI budget did not hold by its own figures.
     - serious
     - About 1,850 whole-circuit clocks in CI, every whole-circuit run cut
       to the clocks that its figures need (startup 111, tone_100k 85 with a
       corrected tone start, two_tone 99.5), faults on short cell benches.
     - ``doc/speed.rst`` with the clean-clone run's clocks, analysis time,
       wall time and a 2-core estimate; pending row ``ci-time`` while the
       30 minutes are missed.
   * - 29
     - The 2-clock slot's settling must be read at the SAR's decision
       instant, about 295 ns after the code changes.
     - minor
     - Read at the strobe, 1 clock and 94 ns after the 1.28 uA bit 5
       step.
     - decision bench, own row ``decision_settle``.
   * - 30
     - A 2-bit slot counter compared with 1 is never cleared, and a
       shorter start-up deck would read past its end.
     - minor
     - Each slot counter is loaded with its slot's length and decides at
       zero. startup reads from the rise of cal and of trim_done, and its
       record ends half a clock after its last read.
     - ``tests/trim_sar_tb.sv``; startup.
   * - 31
     - A wait set from 8 mismatch samples would not cover the 4 sigma
       offsets that the DAC is sized for.
     - minor
     - The wait comes from the sampled design with 2.4 uA at each cell.
     - ``tests/test_ladder_design.py`` (60, 66, 62, 66 and 51 clocks for
       si_int1 to si_int5, and the RTL's wait at least the longest).
   * - 32
     - sense_load's 2 um pass gates to the pins dropped 0.34 to 0.39 V at
       ss, taken from the output copies' compliance.
     - minor
     - LVT NMOS halves 48 um and PMOS halves 32 um wide, so that one half
       conducts where the other's threshold leaves a dead zone.
     - sense_pass bench, own row ``sense_pass_drop`` (5.2 mV at ss);
       compliance bench, own row ``output_compliance`` (113 mV of margin
       at ss with trim_dac itself at full trim in the clean-clone run of
       816fb51, 220 mV with the ideal source that stood in for it before;
       every corner and crossing met).
   * - 33
     - The headroom bench's operating point was found only through
       ngspice's transient fallback at ss.
     - minor
     - The sweep ends at 1.2 V, above the 0.94 V point where the ideal
       sources drove their nodes past the rails. No run falls back now.
     - headroom bench at tt and ss; the gmin stepping that signoff's
       HSPICE compatibility mode still needs at most sweep points is the
       pending row ``headroom-operating-point``.
   * - 34
     - The sampled design is not a 0.1 dB Chebyshev: the fit counted only
       interior valleys and converged to a single valley, within 0.1 dB
       to 221 kHz and 0.43 dB peak to peak from DC to 241 kHz.
     - serious
     - The fit pushes out the edge within 0.1 dB peak to peak with the
       -3 dB point at 280 kHz from the DC gain: K = 0.2714, 0.2058,
       0.1725, edge 241.2 kHz. Every cell rescaled by 1/K and trimmed.
     - ``tests/test_ladder_design.py`` (two valleys and three peaks, the
       old constants fail); the model's ``model_cutoff_refit`` and
       ``model_passband_spread`` rows; ``make passband``
       (doc/passband.rst).
   * - 35
     - CI no longer fits a 2-core machine nor 60 minutes on 8.
     - serious
     - tone_100k reads the model's agreement in the same run (three
       transistor runs fewer). trim_dac's units are one device a bit, so
       a clock costs 0.85 to 0.95 of the landed tree's side by side; a
       5 ns maximum step (0.74) was withdrawn because it moved THD at ss.
       two_tone runs 75 clocks instead of 99.5, and the settling bench a
       quarter of its time.
     - ``doc/speed.rst`` (A cheaper clock, side-by-side tone_100k pairs at
       tt), the DAC rows ``dac_steps`` and ``dac_steps_mismatch``, and the
       pending rows ``clock-cost`` and ``ci-time``.
   * - 36
     - Nothing in CI saw whether the refit reached the transistors, and
       benches held the old constants and design currents.
     - serious
     - Every bench reads K from ``benches/ladder_design.inc`` and the
       design currents from the sizing table's include
       ``benches/sizing.inc`` (both rebuilt and compared by the
       sign-off); the planted si_int3 patches carry the new widths.
     - The branch rows and the model's own rows;
       ``tests/test_sizing.py`` (the cells against the table).
   * - 37
     - two_tone can't start like tone_100k in 60 clocks, and tone_100k's
       window from clock 35 holds -69.8 dBc of start transient.
     - serious
     - tone_100k's window starts at clock 40. two_tone's correction over
       20 clocks is fitted to the two tones' bins of a window from clock
       25, so the run is 75 clocks.
     - ``tests/test_ladder_design.py`` (tone start at K scales of 1.0,
       0.98 and 0.96, below -70 dBc from clock 40; two_tone's window
       within 0.1 dB of its steady rejection at the same scales), and
       two_tone's runs against long ones in ``doc/speed.rst``.
   * - 38
     - The 1 % branch budget can't hold the 0.1 dB spread on transistors.
     - serious
     - The design keeps 0.1 dB; the transistors are held to 280 +- 3 kHz
       and 0.17 dB through the model, and the spread on transistors is
       recorded by the passband run.
     - ``model_cutoff_refit``, ``model_passband_spread``;
       doc/passband.rst.
   * - 39
     - The wait had little margin at the transistors' constants.
     - minor
     - The wait is taken at constants 1 % low: 82 clocks.
     - ``tests/test_ladder_design.py`` (78, 77, 82, 77 and 69 clocks at
       the design's constants, 86 at 2.6 % low, and the RTL's wait at
       least the longest at 1 % low); the pending row
       ``trim-wait-model``.
   * - 40
     - A -3 dB point read from the peak and one from DC differ by about
       0.5 kHz.
     - minor
     - The -3 dB point is read from the DC gain in the design, the model
       and the passband run.
     - ``tests/test_ladder_design.py``, ``tests/test_model_params.py``,
       ``tests/test_passband.py``.
   * - 41
     - startup and sar_cosim stopped before a trim_done near clock 113,
       trim_sar_tb kept its own wait of 66, and the ladder tests expected
       the old waits.
     - minor
     - Both decks run past clock 113; the testbenches read the RTL's own
       wait; the tests expect the new waits.
     - startup's ``trim_clocks`` row; sar_cosim's ``trim_sequence``;
       ``make unit`` and the logic bench.
