Trim logic layout flow
======================

trim_sar, the start-up trim's SAR (``rtl/trim_sar.sv``), is taken through
the stock OpenROAD-flow-scripts flow in ``$FLOW_HOME`` on the sky130hd
platform (sky130_fd_sc_hd) to a routed, filled and streamed layout. The
flow and platform files are used where they are installed, and nothing of
them is copied into the project. ``flow/run.sh`` runs the whole flow from
synthesis to the final GDS, runs the platform's KLayout DRC deck on it, and
then times the final database at the slow and at the fast corner. It ends by
printing three figures, each the worst of the two corners::

    violations = 0
    setup_slack_ns = 155.1383
    hold_slack_ns = 0.2325

Running it
----------

``make flow`` runs the script with its work folder in ``build/flow``. The
sign-off runs it as the ``flow`` bench, in which case ``$SIGNOFF_DIR`` is the
work folder::

    signoff sim signoff/skalder.toml flow --corner tt

Every run starts from scratch. The flow's logs, reports and results land in
``logs/``, ``reports/`` and ``results/`` under the work folder (each in
``sky130hd/trim_sar/base``), the make output in ``flow.log`` and the two
timing sessions in ``report_slow.log`` and ``report_fast.log``. The script
exits non-zero when a flow step fails, when a report is missing, or when a
figure can't be read, and then prints no figures. OpenROAD gets at most two
threads (``NUM_CORES`` of 2 or less), so the bench fits the CI budget.
Note that the flow's own ``make lvs`` fails as installed and is not called.

Files
-----

=========================  ====================================================
File                       Contents
=========================  ====================================================
``flow/config.mk``         the design's flow settings (``DESIGN_CONFIG``)
``flow/constraint.sdc``    clock, port budgets, drivers and loads
``flow/post_cts.tcl``      timing repair once the clock tree is built
``flow/padding.tcl``       placement padding of the tie cell
``flow/report.tcl``        slacks and layout checks at one corner
``flow/run.sh``            the flow, the DRC deck and the two corner reports
=========================  ====================================================

Settings
--------

The SystemVerilog is read by Yosys's built-in slang frontend
(``SYNTH_HDL_FRONTEND = slang``). The stock flow repairs timing at one corner
unless it is given several, so ``CORNERS`` is ``slow fast`` with the Liberty
files below. Both lie in ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``.
Synthesis still maps against the typical library.

=============  ==================================  ========================
Corner         Liberty                             Use
=============  ==================================  ========================
slow           ``sky130_fd_sc_hd__ss_100C_1v60``   setup repair and report
fast           ``sky130_fd_sc_hd__ff_n40C_1v95``   hold repair and report
=============  ==================================  ========================

The other settings that differ from the platform's defaults:

=================================  ==========  ==============================================
Setting                            Value       Reason
=================================  ==========  ==============================================
``CORE_UTILIZATION``               30 %        a small block routes quickly and cleanly
``PLACE_DENSITY``                  0.55        spreads the cells a little beyond the default
``SETUP_SLACK_MARGIN``             0.2 ns      covers the 5 % derate and the extracted wiring
``HOLD_SLACK_MARGIN``              0.2 ns      the same, for hold at the fast corner
``SKIP_CTS_REPAIR_TIMING``         1           ``POST_CTS_TCL`` repairs instead (see below)
``MAX_REPAIR_ANTENNAS_ITER_DRT``   5           antenna repair after detailed routing
``PWR_NETS_VOLTAGES``              empty       no supply-drop analysis, to keep the run short
=================================  ==========  ==============================================

The port budgets count from the mean clock arrival at the registers
(``at_mean_arrival`` from ``/opt/signoff/sdc.tcl``), the same reference the
sign-off uses. Before the tree is built this is a plain ``-clock clk``. After
it, the delays need a ``-reference_pin`` on a register clock pin, so the
flow's repair after clock tree synthesis is skipped, and ``post_cts.tcl``
sets ``::clock_tree_built``, sources the SDC again (through
``SKALDER_SDC``, because the flow has unset ``SDC_FILE`` by then), repairs
and legalises. Later stages read the written SDC with the reference pin.

The tie cell (``sky130_fd_sc_hd__conb_1``) breaks npc.2 beside some cells,
so ``padding.tcl`` gives it one site of padding on either side, and it is
sourced ahead of every stage that legalises the placement. The present
netlist has no tie cell, but the padding costs nothing and will hold if the
RTL gains a constant.

Constraints
-----------

The clock is 5 MHz, and every other port gets a fifth of its period.

==========================================  =========  =================================
Port                                        Direction  Budget
==========================================  =========  =================================
``clk``                                     input      200 ns period, 0.15 ns transition
``rst_n``                                   input      40 ns late, 0 ns early
``cmp``                                     input      40 ns late, 0 ns early
``code[6:0]``                               output     40 ns late, 0 ns early
``enable``, ``cal``, ``crossed``, ``done``  output     40 ns late, 0 ns early
==========================================  =========  =================================

The clock has 0.2 ns of setup and 0.05 ns of hold uncertainty. Inputs are
driven by ``sky130_fd_sc_hd__buf_2``, and outputs see a 10 fF load.
``rst_n`` is asynchronous, so it is timed through the registers' recovery
and removal checks. The SDC also sets a maximum transition of 1.5 ns and a
maximum fanout of 10.

Report
------

``report.tcl`` runs once for each corner, with only that corner's Liberty
loaded, on ``6_final.odb`` and the flow's OpenRCX extraction
(``6_final.spef``). The clock is propagated, the SDC is read with the tree
built, and a 5 % derate is applied (``set_timing_derate -early 0.95 -late
1.05``) before the worst setup and hold slacks are taken. Recovery and
removal count with setup and hold. A corner with no constrained path fails.

``violations`` is the sum of the following counts:

- the detailed router's final violation count (the last ``Number of
  violations`` in ``5_2_route.log``, or the entries of ``5_route_drc.rpt`` if
  there are more)
- the items in the KLayout DRC database (``6_drc.lyrdb``) of the platform's
  deck on the final GDS
- ``check_antennas`` on the final database
- signal nets with two or more pins and no wire.

The platform's KLayout deck asks for four threads, so ``run.sh`` holds that
step to two CPUs with ``taskset``.

Results
-------

The last run was ``signoff sim signoff/skalder.toml flow --corner tt`` at
commit 91c51dc, which took 88 s of wall time on this machine (the flow steps
themselves take about 45 s, detailed routing 19 s of it).

==============================  ==============  ==============
Figure                          slow            fast
==============================  ==============  ==============
Worst setup slack               155.138 ns      158.343 ns
Worst hold slack                0.630 ns        0.232 ns
==============================  ==============  ==============

=====================================  ======================
Figure                                 Value
=====================================  ======================
Die area                               8,049 um2
Logic cells (no fill or taps)          230
Registers                              39
Clock buffers                          10
Repair buffers                         23
Utilisation                            38.8 %
Router violations                      0 (79 after the first iteration)
KLayout DRC items                      0
Antenna violations                     0
=====================================  ======================

The setup figure is set by the budgets rather than the logic, since the
worst path runs from ``cmp`` to a ``code`` register. The worst hold path is
``code[0]`` feeding back to itself at the fast corner.
