* si_int2: folded-cascode copier integrator, K = 0.2329
.include sc_cmfb.spice

.subckt si_int2 vdd vss xp xn o1p o1n o3p o3n vbn vbc vbp vbpc vref vbyp pa pab pae paeb pb pbb pbe pbeb cmfb_out cmfb_in

* storage pair, side p
xstore1_p xp g1_p vdd vdd sky130_fd_pr__pfet_01v8 w=132.0 l=2 ad=38.28 as=38.28 pd=132.58 ps=132.58 $ 33 uA at 0.5 uA/sq, L=2 for matching
xstore2_p xp g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=132.0 l=2 ad=38.28 as=38.28 pd=132.58 ps=132.58
xcstore1_p g1_p vdd sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9 $ MST on the input phase, 2.34 pF in all
xcstore2_p g2_p vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ MST on the other phase, 2.21 pF in all

* cascode and Y source, side p
xcasc_p y_p vbc xp vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=0.5 ad=4.64 as=4.64 pd=16.58 ps=16.58 $ 8 uA, gm sets settling
xysrc_p y_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32.0 l=2 ad=9.28 as=9.28 pd=32.58 ps=32.58
xsw1n_p y_p pae g1_p vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ wide, the switch is in the settling loop
xsw1p_p y_p paeb g1_p vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2n_p y_p pbe g2_p vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2p_p y_p pbeb g2_p vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58

* fold-node sink, side p
xsink_p xp vbn vss vss sky130_fd_pr__nfet_01v8 w=118.4 l=4 ad=34.336 as=34.336 pd=118.98 ps=118.98 $ 59.2 of 74 uA, single long device
xsinkcm_p xp cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=29.6 l=4 ad=8.584 as=8.584 pd=30.18 ps=30.18 $ CMFB share
cwire_xp xp vss 20f $ wire-load estimate
cwire_y_p y_p vss 10f $ wire-load estimate

* branch to o1p
xcopy0_p bc0_p g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=30.74 l=2 ad=8.915 as=8.915 pd=31.32 ps=31.32 $ K = 0.2329, 61 um2 for offset
xcopyc0_p bo0_p vbpc bc0_p vdd sky130_fd_pr__pfet_01v8 w=30.74 l=0.5 ad=8.915 as=8.915 pd=31.32 ps=31.32
xbsink0_p bo0_p vbn vss vss sky130_fd_pr__nfet_01v8 w=15.37 l=4 ad=4.457 as=4.457 pd=15.95 ps=15.95 $ branch bias 7.69 uA
xsteer0_p bo0_p pab o1p vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass0_p bo0_p pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* branch to o3p
xcopy1_p bc1_p g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=30.74 l=2 ad=8.915 as=8.915 pd=31.32 ps=31.32
xcopyc1_p bo1_p vbpc bc1_p vdd sky130_fd_pr__pfet_01v8 w=30.74 l=0.5 ad=8.915 as=8.915 pd=31.32 ps=31.32
xbsink1_p bo1_p vbn vss vss sky130_fd_pr__nfet_01v8 w=15.37 l=4 ad=4.457 as=4.457 pd=15.95 ps=15.95
xsteer1_p bo1_p pab o3p vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass1_p bo1_p pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* storage pair, side n
xstore1_n xn g1_n vdd vdd sky130_fd_pr__pfet_01v8 w=132.0 l=2 ad=38.28 as=38.28 pd=132.58 ps=132.58
xstore2_n xn g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=132.0 l=2 ad=38.28 as=38.28 pd=132.58 ps=132.58
xcstore1_n g1_n vdd sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xcstore2_n g2_n vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* cascode and Y source, side n
xcasc_n y_n vbc xn vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=0.5 ad=4.64 as=4.64 pd=16.58 ps=16.58
xysrc_n y_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32.0 l=2 ad=9.28 as=9.28 pd=32.58 ps=32.58
xsw1n_n y_n pae g1_n vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw1p_n y_n paeb g1_n vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2n_n y_n pbe g2_n vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2p_n y_n pbeb g2_n vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58

* fold-node sink, side n
xsink_n xn vbn vss vss sky130_fd_pr__nfet_01v8 w=118.4 l=4 ad=34.336 as=34.336 pd=118.98 ps=118.98
xsinkcm_n xn cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=29.6 l=4 ad=8.584 as=8.584 pd=30.18 ps=30.18
cwire_xn xn vss 20f $ wire-load estimate
cwire_y_n y_n vss 10f $ wire-load estimate

* branch to o1n
xcopy0_n bc0_n g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=30.74 l=2 ad=8.915 as=8.915 pd=31.32 ps=31.32
xcopyc0_n bo0_n vbpc bc0_n vdd sky130_fd_pr__pfet_01v8 w=30.74 l=0.5 ad=8.915 as=8.915 pd=31.32 ps=31.32
xbsink0_n bo0_n vbn vss vss sky130_fd_pr__nfet_01v8 w=15.37 l=4 ad=4.457 as=4.457 pd=15.95 ps=15.95
xsteer0_n bo0_n pab o1n vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass0_n bo0_n pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* branch to o3n
xcopy1_n bc1_n g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=30.74 l=2 ad=8.915 as=8.915 pd=31.32 ps=31.32
xcopyc1_n bo1_n vbpc bc1_n vdd sky130_fd_pr__pfet_01v8 w=30.74 l=0.5 ad=8.915 as=8.915 pd=31.32 ps=31.32
xbsink1_n bo1_n vbn vss vss sky130_fd_pr__nfet_01v8 w=15.37 l=4 ad=4.457 as=4.457 pd=15.95 ps=15.95
xsteer1_n bo1_n pab o3n vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass1_n bo1_n pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* common-mode loop
xcmfb vdd vss y_p y_n vref vbn cmfb_out pa pab pb pbb sc_cmfb
.ends
