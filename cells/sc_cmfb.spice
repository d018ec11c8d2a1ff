* switched-capacitor common-mode feedback for one integrator
* cm drives the whole fold-node sink of both sides, so the correction a phase is
* alpha gm_sink / gm_store with alpha near 0.6 (about 1.5 in every cell).

.subckt sc_cmfb vdd vss yp yn vref vbs cm pa pab pb pbb pse pseb

* sense switches, open with the pass switches
* Y holds only wiring in the gaps, and the loop through it would ring there.
xsensesw_pn yp pse ysp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsensesw_pp yp pseb ysp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsensesw_nn yn pse ysn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsensesw_np yn pseb ysn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense caps
xsense_p ysp cm sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, large against the short sink gates on cm
xsense_n ysn cm sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* refresh caps
xrefresh_p tp_p bt_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, a third of the error moved a clock
xrefresh_n tp_n bt_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* charge to vref and vbs on pa
xload_tp_n tp_p pa vref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload_tp_p tp_p pab vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_bp_n bt_p pa vbs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ wide, vbs sits mid-rail where a small switch barely conducts at ss
xload_bp_p bt_p pab vbs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xload_tn_n tp_n pa vref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload_tn_p tp_n pab vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_bn_n bt_n pa vbs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xload_bn_p bt_n pab vbs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58

* share with the sense caps on pb
xshare_tp_n tp_p pb ysp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xshare_tp_p tp_p pbb ysp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshare_bp_n bt_p pb cm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xshare_bp_p bt_p pbb cm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xshare_tn_n tp_n pb ysn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xshare_tn_p tp_n pbb ysn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshare_bn_n bt_n pb cm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xshare_bn_p bt_n pbb cm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58

* second refresh pair, charged on pb and shared on pa
* A refresh on each phase moves the level error twice a clock and puts only one
* refresh capacitor on Y in either phase.
xrefresh2_p tq_p bq_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, as the first pair
xrefresh2_n tq_n bq_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xload2_tp_n tq_p pb vref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload2_tp_p tq_p pbb vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2_bp_n bq_p pb vbs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xload2_bp_p bq_p pbb vbs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xload2_tn_n tq_n pb vref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload2_tn_p tq_n pbb vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2_bn_n bq_n pb vbs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xload2_bn_p bq_n pbb vbs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xshare2_tp_n tq_p pa ysp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xshare2_tp_p tq_p pab ysp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshare2_bp_n bq_p pa cm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xshare2_bp_p bq_p pab cm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xshare2_tn_n tq_n pa ysn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xshare2_tn_p tq_n pab ysn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshare2_bn_n bq_n pa cm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xshare2_bn_p bq_n pab cm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
.ends
