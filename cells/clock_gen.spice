* Two-phase nonoverlapping clock generator with early phases
.subckt clock_gen vdd vss clk clkd p1 p1b p2 p2b p1e p1eb p2e p2eb pse pseb

* input buffer
Xin1n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the 1 kohm source
Xin1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xin2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xin2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 gate, released once p2 is low at its own load
Xnor1pa nor1_m ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair
Xnor1pb x1 p2 nor1_m vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnor1na x1 ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor1nb x1 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gap delay, then early-fall delay
Xdl1an x1n x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow pull-down sets most of the gap
Xdl1ap x1n x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=9.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L to match
Xdl1bn b1 x1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl1bp b1 x1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xde1an b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L to match
Xde1ap b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow pull-up sets the early lead
Xde1bn a1 b1n vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xde1bp a1 b1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* p1 and p1b drivers
Xpm1n p1m a1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout about 5
Xpm1p p1m a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xpd1n p1 p1m vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns edge into 600 fF
Xpd1p p1 p1m vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 ns edge into 600 fF
Xbm1n p1bm p1m vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbm1p p1bm p1m vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbd1n p1b p1bm vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns edge into 600 fF
Xbd1p p1b p1bm vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* early p1e falls with the gate output, rises with p1
Xen1na e1n b1 en1_m vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives the early pair
Xen1nb en1_m a1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xen1pa e1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xen1pb e1n a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xed1n p1e e1n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns edge into 300 fF
Xed1p p1e e1n vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xem1n e1m e1n vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xem1p e1m e1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xeb1n p1eb e1m vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns edge into 300 fF
Xeb1p p1eb e1m vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* phase 2 gate, released once p1 is low at its own load
Xnor2pa nor2_m ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair
Xnor2pb x2 p1 nor2_m vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnor2na x2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor2nb x2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gap delay, then early-fall delay
Xdl2an x2n x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow pull-down sets most of the gap
Xdl2ap x2n x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=9.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L to match
Xdl2bn b2 x2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl2bp b2 x2n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xde2an b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L to match
Xde2ap b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow pull-up sets the early lead
Xde2bn a2 b2n vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xde2bp a2 b2n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* p2 and p2b drivers
Xpm2n p2m a2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout about 5
Xpm2p p2m a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xpd2n p2 p2m vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns edge into 600 fF
Xpd2p p2 p2m vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 ns edge into 600 fF
Xbm2n p2bm p2m vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbm2p p2bm p2m vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbd2n p2b p2bm vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns edge into 600 fF
Xbd2p p2b p2bm vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* early p2e falls with the gate output, rises with p2
Xen2na e2n b2 en2_m vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives the early pair
Xen2nb en2_m a2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xen2pa e2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xen2pb e2n a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xed2n p2e e2n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns edge into 300 fF
Xed2p p2e e2n vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xem2n e2m e2n vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xem2p e2m e2n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xeb2n p2eb e2m vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns edge into 300 fF
Xeb2p p2eb e2m vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CMFB sense enable, high while either pass switch is closed
Xsnpa sen_m p1e vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
Xsnpb pseb p2e sen_m vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsnna pseb p1e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns edge into 100 fF
Xsnnb pseb p2e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsin pse pseb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns edge into 100 fF
Xsip pse pseb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* logic clock, rises with p1
Xck1n clkdn a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xck1p clkdn a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xck2n clkd clkdn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 50 fF load
Xck2p clkd clkdn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire-load estimates on the phase lines
Cw_p1 p1 vss 20f $ wire-load estimate
Cw_p1b p1b vss 20f $ wire-load estimate
Cw_p2 p2 vss 20f $ wire-load estimate
Cw_p2b p2b vss 20f $ wire-load estimate
Cw_p1e p1e vss 10f $ wire-load estimate
Cw_p1eb p1eb vss 10f $ wire-load estimate
Cw_p2e p2e vss 10f $ wire-load estimate
Cw_p2eb p2eb vss 10f $ wire-load estimate
Cw_pse pse vss 10f $ wire-load estimate
Cw_pseb pseb vss 10f $ wire-load estimate
.ends clock_gen
