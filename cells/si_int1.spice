* si_int1: folded-cascode copier integrator with shared cascode, K1 = 0.27135
.include sc_cmfb.spice

.subckt si_int1 vdd vss inp inn xp xn o2p o2n vbn vbs vbc vbp vbpc vref vbyp
+ pa pab pae paeb pb pbb pbe pbeb pse pseb cmfb_out cmfb_in

* input pins: mean sinks ahead of the steering, so only the signal is steered
* A current left on the fold node on both phases is differenced, not integrated.
xmean_p inp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=20.58 ps=20.58 $ 10 uA photodiode mean at 2 uA/sq
xmean_n inn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=20.58 ps=20.58 $ 10 uA replica mean
xcpd inn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, matches the photodiode so both sides settle alike
xinsteer_p inp pbb xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ in on p1 and the gaps, make-before-break
xinbyp_p inp pab vbyp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xinsteer_n inn pbb xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xinbyp_n inn pab vbyp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58

* storage pair, side p
xstore1_p xp g1_p vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=2 ad=31.32 as=31.32 pd=108.58 ps=108.58 $ 27 uA at 0.5 uA/sq, L=2 for matching
xstore2_p xp g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=2 ad=31.32 as=31.32 pd=108.58 ps=108.58 $ same, the two share the fold node
xcstore1_p g1_p vdd sky130_fd_pr__cap_mim_m3_1 w=31.25 l=31.25 $ MST with the photodiode on X, 3.40 pF with gate and Y
xcstore2_p g2_p vdd sky130_fd_pr__cap_mim_m3_1 w=25.81 l=25.81 $ MST on p2 without it, less the branch gates

* cascode and Y source, side p
xcasc_p y_p vbc xp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=40.58 ps=40.58 $ 20 uA, gm_C against 1 pF of photodiode
xysrc_p y_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=80.58 ps=80.58 $ 20 uA at the vbp density
xsw1n_p y_p pae g1_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ wide, the switch is in the settling loop
xsw1p_p y_p paeb g1_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2n_p y_p pbe g2_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2p_p y_p pbeb g2_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xdum1n_p g1_p paeb g1_p vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=2.68 ps=2.68 $ about half the switch cancels the charge it leaves on the gate, set with clock_gen's phases
xdum1p_p g1_p pae g1_p vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=2.68 ps=2.68
xdum2n_p g2_p pbeb g2_p vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=2.68 ps=2.68
xdum2p_p g2_p pbe g2_p vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=2.68 ps=2.68

* fold-node sink, side p
xsink_p xp cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=18.5 l=0.5 ad=5.365 as=5.365 pd=19.08 ps=19.08 $ all 74 uA under CMFB, 4 uA/um at L=0.5, short for little gate C

* branch to si_int2, side p
xcopy0_p bc0_p g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=29.52 l=2 ad=8.561 as=8.561 pd=30.1 ps=30.1 $ K1 of the storage width and 0.7 %, trimmed on the branch bench. Its narrow fingers add 4.6 %, the 0.24 V across it takes about 5 % off
xcopyc0_p bo0_p vbpc bc0_p vdd sky130_fd_pr__pfet_01v8 w=29.31 l=0.5 ad=8.5 as=8.5 pd=29.89 ps=29.89 $ cascode, leaves about 0.2 V across the copy
xbsink0_p bo0_p vbn vss vss sky130_fd_pr__nfet_01v8 w=15.63 l=4 ad=4.533 as=4.533 pd=16.21 ps=16.21 $ the copy's 7.7 uA at zero signal on clock_gen's phases, trimmed to it, steered with it
xsteer0_p bo0_p pab o2p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ in on p2 and the gaps
xbypass0_p bo0_p pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* termination into xn, side p
xcopy1_p bc1_p g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=28.7 l=2 ad=8.323 as=8.323 pd=29.28 ps=29.28 $ crossed z^-1 term, 2.8 % under the forward copy, since the cell's own leak of 2 to 3 % of K1 adds to it
xcopyc1_p bo1_p vbpc bc1_p vdd sky130_fd_pr__pfet_01v8 w=29.31 l=0.5 ad=8.5 as=8.5 pd=29.89 ps=29.89
xbsink1_p bo1_p vbn vss vss sky130_fd_pr__nfet_01v8 w=15.21 l=4 ad=4.411 as=4.411 pd=15.79 ps=15.79 $ scaled with its copy
xsteer1_p bo1_p pbb xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ own input phase, device 2 held
xbypass1_p bo1_p pab vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* storage pair, side n
xstore1_n xn g1_n vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=2 ad=31.32 as=31.32 pd=108.58 ps=108.58
xstore2_n xn g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=2 ad=31.32 as=31.32 pd=108.58 ps=108.58
xcstore1_n g1_n vdd sky130_fd_pr__cap_mim_m3_1 w=31.25 l=31.25 $ the 1 pF on inn gives side n the same MST
xcstore2_n g2_n vdd sky130_fd_pr__cap_mim_m3_1 w=25.81 l=25.81

* cascode and Y source, side n
xcasc_n y_n vbc xn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=40.58 ps=40.58
xysrc_n y_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=80.58 ps=80.58
xsw1n_n y_n pae g1_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw1p_n y_n paeb g1_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2n_n y_n pbe g2_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2p_n y_n pbeb g2_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xdum1n_n g1_n paeb g1_n vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=2.68 ps=2.68
xdum1p_n g1_n pae g1_n vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=2.68 ps=2.68
xdum2n_n g2_n pbeb g2_n vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=2.68 ps=2.68
xdum2p_n g2_n pbe g2_n vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=2.68 ps=2.68

* fold-node sink, side n
xsink_n xn cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=18.5 l=0.5 ad=5.365 as=5.365 pd=19.08 ps=19.08

* branch to si_int2, side n
xcopy0_n bc0_n g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=29.52 l=2 ad=8.561 as=8.561 pd=30.1 ps=30.1
xcopyc0_n bo0_n vbpc bc0_n vdd sky130_fd_pr__pfet_01v8 w=29.31 l=0.5 ad=8.5 as=8.5 pd=29.89 ps=29.89
xbsink0_n bo0_n vbn vss vss sky130_fd_pr__nfet_01v8 w=15.63 l=4 ad=4.533 as=4.533 pd=16.21 ps=16.21
xsteer0_n bo0_n pab o2n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass0_n bo0_n pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* termination into xp, side n
xcopy1_n bc1_n g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=28.7 l=2 ad=8.323 as=8.323 pd=29.28 ps=29.28
xcopyc1_n bo1_n vbpc bc1_n vdd sky130_fd_pr__pfet_01v8 w=29.31 l=0.5 ad=8.5 as=8.5 pd=29.89 ps=29.89
xbsink1_n bo1_n vbn vss vss sky130_fd_pr__nfet_01v8 w=15.21 l=4 ad=4.411 as=4.411 pd=15.79 ps=15.79
xsteer1_n bo1_n pbb xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass1_n bo1_n pab vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* common-mode loop
xcmfb vdd vss y_p y_n vref vbs cmfb_out pa pab pb pbb pse pseb sc_cmfb
.ends
