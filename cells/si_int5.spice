* si_int5: folded-cascode copier integrator, K = 0.2937
.include sc_cmfb.spice

.subckt si_int5 vdd vss xp xn o4p o4n outp outn vbn vbc vbp vbpc vref vbyp pa pab pae paeb pb pbb pbe pbeb cmfb_out cmfb_in

* storage pair, side p
xstore1_p xp g1_p vdd vdd sky130_fd_pr__pfet_01v8 w=68.0 l=2 ad=19.72 as=19.72 pd=68.58 ps=68.58 $ 17 uA at 0.5 uA/sq, L=2 for matching
xstore2_p xp g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=68.0 l=2 ad=19.72 as=19.72 pd=68.58 ps=68.58
xcstore1_p g1_p vdd sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6 $ MST on the input phase, 1.20 pF in all
xcstore2_p g2_p vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ MST on the other phase, 1.14 pF in all

* cascode and Y source, side p
xcasc_p y_p vbc xp vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=0.5 ad=4.64 as=4.64 pd=16.58 ps=16.58 $ 8 uA, gm sets settling
xysrc_p y_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32.0 l=2 ad=9.28 as=9.28 pd=32.58 ps=32.58
xsw1n_p y_p pae g1_p vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ wide, the switch is in the settling loop
xsw1p_p y_p paeb g1_p vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2n_p y_p pbe g2_p vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2p_p y_p pbeb g2_p vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58

* fold-node sink, side p
xsink_p xp vbn vss vss sky130_fd_pr__nfet_01v8 w=67.2 l=4 ad=19.488 as=19.488 pd=67.78 ps=67.78 $ 33.6 of 42 uA, single long device
xsinkcm_p xp cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=4 ad=4.872 as=4.872 pd=17.38 ps=17.38 $ CMFB share
cwire_xp xp vss 20f $ wire-load estimate
cwire_y_p y_p vss 10f $ wire-load estimate

* branch to o4p
xcopy0_p bc0_p g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=19.97 l=2 ad=5.791 as=5.791 pd=20.55 ps=20.55 $ K = 0.2937, 40 um2 for offset
xcopyc0_p bo0_p vbpc bc0_p vdd sky130_fd_pr__pfet_01v8 w=19.97 l=0.5 ad=5.791 as=5.791 pd=20.55 ps=20.55
xbsink0_p bo0_p vbn vss vss sky130_fd_pr__nfet_01v8 w=9.99 l=4 ad=2.897 as=2.897 pd=10.57 ps=10.57 $ branch bias 4.99 uA
xsteer0_p bo0_p pab o4p vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass0_p bo0_p pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* branch to xn
xcopy1_p bc1_p g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=19.97 l=2 ad=5.791 as=5.791 pd=20.55 ps=20.55
xcopyc1_p bo1_p vbpc bc1_p vdd sky130_fd_pr__pfet_01v8 w=19.97 l=0.5 ad=5.791 as=5.791 pd=20.55 ps=20.55
xbsink1_p bo1_p vbn vss vss sky130_fd_pr__nfet_01v8 w=9.99 l=4 ad=2.897 as=2.897 pd=10.57 ps=10.57
xsteer1_p bo1_p pbb xn vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass1_p bo1_p pab vbyp vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* output branch
xocopy_p oc_p g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=39.94 l=2 ad=11.583 as=11.583 pd=40.52 ps=40.52 $ 2*K5, 10 uA into the load
xocopyc_p outp vbpc oc_p vdd sky130_fd_pr__pfet_01v8 w=39.94 l=0.5 ad=11.583 as=11.583 pd=40.52 ps=40.52

* storage pair, side n
xstore1_n xn g1_n vdd vdd sky130_fd_pr__pfet_01v8 w=68.0 l=2 ad=19.72 as=19.72 pd=68.58 ps=68.58
xstore2_n xn g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=68.0 l=2 ad=19.72 as=19.72 pd=68.58 ps=68.58
xcstore1_n g1_n vdd sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xcstore2_n g2_n vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* cascode and Y source, side n
xcasc_n y_n vbc xn vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=0.5 ad=4.64 as=4.64 pd=16.58 ps=16.58
xysrc_n y_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32.0 l=2 ad=9.28 as=9.28 pd=32.58 ps=32.58
xsw1n_n y_n pae g1_n vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw1p_n y_n paeb g1_n vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2n_n y_n pbe g2_n vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2p_n y_n pbeb g2_n vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58

* fold-node sink, side n
xsink_n xn vbn vss vss sky130_fd_pr__nfet_01v8 w=67.2 l=4 ad=19.488 as=19.488 pd=67.78 ps=67.78
xsinkcm_n xn cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=4 ad=4.872 as=4.872 pd=17.38 ps=17.38
cwire_xn xn vss 20f $ wire-load estimate
cwire_y_n y_n vss 10f $ wire-load estimate

* branch to o4n
xcopy0_n bc0_n g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=19.97 l=2 ad=5.791 as=5.791 pd=20.55 ps=20.55
xcopyc0_n bo0_n vbpc bc0_n vdd sky130_fd_pr__pfet_01v8 w=19.97 l=0.5 ad=5.791 as=5.791 pd=20.55 ps=20.55
xbsink0_n bo0_n vbn vss vss sky130_fd_pr__nfet_01v8 w=9.99 l=4 ad=2.897 as=2.897 pd=10.57 ps=10.57
xsteer0_n bo0_n pab o4n vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass0_n bo0_n pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* branch to xp
xcopy1_n bc1_n g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=19.97 l=2 ad=5.791 as=5.791 pd=20.55 ps=20.55
xcopyc1_n bo1_n vbpc bc1_n vdd sky130_fd_pr__pfet_01v8 w=19.97 l=0.5 ad=5.791 as=5.791 pd=20.55 ps=20.55
xbsink1_n bo1_n vbn vss vss sky130_fd_pr__nfet_01v8 w=9.99 l=4 ad=2.897 as=2.897 pd=10.57 ps=10.57
xsteer1_n bo1_n pbb xp vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass1_n bo1_n pab vbyp vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* output branch
xocopy_n oc_n g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=39.94 l=2 ad=11.583 as=11.583 pd=40.52 ps=40.52
xocopyc_n outn vbpc oc_n vdd sky130_fd_pr__pfet_01v8 w=39.94 l=0.5 ad=11.583 as=11.583 pd=40.52 ps=40.52

* common-mode loop
xcmfb vdd vss y_p y_n vref vbn cmfb_out pa pab pb pbb sc_cmfb
.ends
