* si_int3: folded-cascode copier integrator with shared cascode, K3 = 0.172462
.include sc_cmfb.spice

.subckt si_int3 vdd vss xp xn o2p o2n o4p o4n vbn vbs vbc vbp vbpc vref vbyp
+ pa pab pae paeb pb pbb pbe pbeb pse pseb cmfb_out cmfb_in

* storage pair, side p
xstore1_p xp g1_p vdd vdd sky130_fd_pr__pfet_01v8 w=146 l=2 ad=42.34 as=42.34 pd=146.58 ps=146.58 $ 36.5 uA at 0.5 uA/sq, core scaled by 1/K3
xstore2_p xp g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=146 l=2 ad=42.34 as=42.34 pd=146.58 ps=146.58 $ same, the two share the fold node
xcstore1_p g1_p vdd sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 $ MST with two incoming branches on X, 2.58 pF with gate and Y
xcstore2_p g2_p vdd sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1 $ MST on p2 wants 2.44 pF, the gates give all but 0.06 pF, kept at 0.13 pF

* cascode and Y source, side p
xcasc_p y_p vbc xp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=16.58 ps=16.58 $ 8 uA, gm_C for the MST pair
xysrc_p y_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=32.58 ps=32.58 $ 8 uA at the vbp density
xsw1n_p y_p pae g1_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ wide, the switch is in the settling loop
xsw1p_p y_p paeb g1_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2n_p y_p pbe g2_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2p_p y_p pbeb g2_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xdum1n_p g1_p paeb g1_p vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=2.78 ps=2.78 $ about half the switch cancels its charge on the gate, and 2.2 um leaves the cell no growth a clock on clock_gen's phases (model bench, tt)
xdum1p_p g1_p pae g1_p vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=2.78 ps=2.78
xdum2n_p g2_p pbeb g2_p vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=2.78 ps=2.78
xdum2p_p g2_p pbe g2_p vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=2.78 ps=2.78

* fold-node sink, side p
xsink_p xp cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=20.25 l=0.5 ad=5.872 as=5.872 pd=20.83 ps=20.83 $ all 81 uA under CMFB, 4 uA/um at L=0.5, short for little gate C
cwire_xp xp vss 20f $ wire-load estimate
cwire_y_p y_p vss 10f $ wire-load estimate

* branch to si_int2, side p
xcopy0_p bc0_p g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=25.72 l=2 ad=7.459 as=7.459 pd=26.3 ps=26.3 $ K3 of the storage width plus 2.1 %, which its 0.24 V drain loses, 51 um2 for offset
xcopyc0_p bo0_p vbpc bc0_p vdd sky130_fd_pr__pfet_01v8 w=25.72 l=0.5 ad=7.459 as=7.459 pd=26.3 ps=26.3 $ cascode, leaves about 0.2 V across the copy
xbsink0_p bo0_p vbn vss vss sky130_fd_pr__nfet_01v8 w=12.86 l=4 ad=3.729 as=3.729 pd=13.44 ps=13.44 $ the copy's 6.37 uA at tt (6.29 uA design), steered with it
xsteer0_p bo0_p pab o2p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ in on p2 and the gaps
xbypass0_p bo0_p pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* branch to si_int4, side p
xcopy1_p bc1_p g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=25.72 l=2 ad=7.459 as=7.459 pd=26.3 ps=26.3 $ K3 again, forward
xcopyc1_p bo1_p vbpc bc1_p vdd sky130_fd_pr__pfet_01v8 w=25.72 l=0.5 ad=7.459 as=7.459 pd=26.3 ps=26.3
xbsink1_p bo1_p vbn vss vss sky130_fd_pr__nfet_01v8 w=12.86 l=4 ad=3.729 as=3.729 pd=13.44 ps=13.44
xsteer1_p bo1_p pab o4p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass1_p bo1_p pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* storage pair, side n
xstore1_n xn g1_n vdd vdd sky130_fd_pr__pfet_01v8 w=146 l=2 ad=42.34 as=42.34 pd=146.58 ps=146.58
xstore2_n xn g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=146 l=2 ad=42.34 as=42.34 pd=146.58 ps=146.58
xcstore1_n g1_n vdd sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcstore2_n g2_n vdd sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1

* cascode and Y source, side n
xcasc_n y_n vbc xn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=16.58 ps=16.58
xysrc_n y_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=32.58 ps=32.58
xsw1n_n y_n pae g1_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw1p_n y_n paeb g1_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2n_n y_n pbe g2_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2p_n y_n pbeb g2_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xdum1n_n g1_n paeb g1_n vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=2.78 ps=2.78
xdum1p_n g1_n pae g1_n vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=2.78 ps=2.78
xdum2n_n g2_n pbeb g2_n vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=2.78 ps=2.78
xdum2p_n g2_n pbe g2_n vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=2.78 ps=2.78

* fold-node sink, side n
xsink_n xn cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=20.25 l=0.5 ad=5.872 as=5.872 pd=20.83 ps=20.83
cwire_xn xn vss 20f $ wire-load estimate
cwire_y_n y_n vss 10f $ wire-load estimate

* branch to si_int2, side n
xcopy0_n bc0_n g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=25.72 l=2 ad=7.459 as=7.459 pd=26.3 ps=26.3
xcopyc0_n bo0_n vbpc bc0_n vdd sky130_fd_pr__pfet_01v8 w=25.72 l=0.5 ad=7.459 as=7.459 pd=26.3 ps=26.3
xbsink0_n bo0_n vbn vss vss sky130_fd_pr__nfet_01v8 w=12.86 l=4 ad=3.729 as=3.729 pd=13.44 ps=13.44
xsteer0_n bo0_n pab o2n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass0_n bo0_n pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* branch to si_int4, side n
xcopy1_n bc1_n g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=25.72 l=2 ad=7.459 as=7.459 pd=26.3 ps=26.3
xcopyc1_n bo1_n vbpc bc1_n vdd sky130_fd_pr__pfet_01v8 w=25.72 l=0.5 ad=7.459 as=7.459 pd=26.3 ps=26.3
xbsink1_n bo1_n vbn vss vss sky130_fd_pr__nfet_01v8 w=12.86 l=4 ad=3.729 as=3.729 pd=13.44 ps=13.44
xsteer1_n bo1_n pab o4n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass1_n bo1_n pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* common-mode loop
xcmfb vdd vss y_p y_n vref vbs cmfb_out pa pab pb pbb pse pseb sc_cmfb
cwire_cm cmfb_out vss 10f $ wire-load estimate of the CMFB line
.ends
