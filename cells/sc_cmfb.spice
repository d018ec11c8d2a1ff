* switched-capacitor common-mode feedback for one integrator

.subckt sc_cmfb vdd vss yp yn vref vbn cm pa pab pb pbb

* sense caps
xsense_p yp cm sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF, large against the sink gates on cm
xsense_n yn cm sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* refresh caps
xrefresh_p tp_p bt_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, half the sense cap
xrefresh_n tp_n bt_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* charge to vref and vbn on pa
xload_tp_n tp_p pa vref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload_tp_p tp_p pab vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_bp_n bt_p pa vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload_bp_p bt_p pab vbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_tn_n tp_n pa vref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload_tn_p tp_n pab vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_bn_n bt_n pa vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload_bn_p bt_n pab vbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* share with the sense caps on pb
xshare_tp_n tp_p pb yp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xshare_tp_p tp_p pbb yp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshare_bp_n bt_p pb cm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xshare_bp_p bt_p pbb cm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshare_tn_n tp_n pb yn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xshare_tn_p tp_n pbb yn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshare_bn_n bt_n pb cm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xshare_bn_p bt_n pbb cm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
