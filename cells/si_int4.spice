* si_int4: folded-cascode copier integrator with shared cascode, K4 = 0.2058
.include sc_cmfb.spice

.subckt si_int4 vdd vss xp xn o3p o3n o5p o5n vbn vbs vbc vbp vbpc vref vbyp
+ pa pab pae paeb pb pbb pbe pbeb pse pseb cmfb_out cmfb_in

* storage pair, side p
xstore1_p xp g1_p vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=2 ad=31.32 as=31.32 pd=108.58 ps=108.58 $ 27 uA at 0.5 uA/sq, core scaled by 1/K4
xstore2_p xp g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=2 ad=31.32 as=31.32 pd=108.58 ps=108.58 $ same, the two share the fold node
xcstore1_p g1_p vdd sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3 $ MST with two incoming branches on X, 1.91 pF with gate and Y
xcstore2_p g2_p vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 0.1 pF floor, gate, Y and branch gates already pass the 1.81 pF of MST on p1

* cascode and Y source, side p
xcasc_p y_p vbc xp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=16.58 ps=16.58 $ 8 uA, gm_C for the MST pair
xysrc_p y_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=32.58 ps=32.58 $ 8 uA at the vbp density
xsw1n_p y_p pae g1_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ wide, the switch is in the settling loop
xsw1p_p y_p paeb g1_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2n_p y_p pbe g2_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2p_p y_p pbeb g2_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xdum1n_p g1_p paeb g1_p vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.67 as=0.67 pd=2.88 ps=2.88 $ about half the switch cancels its charge on the gate, and 2.3 um for this cell's smaller storage caps leaves no growth a clock (model bench, tt)
xdum1p_p g1_p pae g1_p vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.67 as=0.67 pd=2.88 ps=2.88
xdum2n_p g2_p pbeb g2_p vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.67 as=0.67 pd=2.88 ps=2.88
xdum2p_p g2_p pbe g2_p vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.67 as=0.67 pd=2.88 ps=2.88

* fold-node sink, side p
xsink_p xp cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=0.5 ad=4.495 as=4.495 pd=16.08 ps=16.08 $ all 62 uA under CMFB, 4 uA/um at L=0.5, short for little gate C
cwire_xp xp vss 20f $ wire-load estimate
cwire_y_p y_p vss 10f $ wire-load estimate

* branch to si_int3, side p
xcopy0_p bc0_p g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=22.67 l=2 ad=6.574 as=6.574 pd=23.25 ps=23.25 $ K4 of the storage width, 2 % up for the copy's low Vds, 45 um2 for offset
xcopyc0_p bo0_p vbpc bc0_p vdd sky130_fd_pr__pfet_01v8 w=22.67 l=0.5 ad=6.574 as=6.574 pd=23.25 ps=23.25 $ cascode, leaves about 0.2 V across the copy
xbsink0_p bo0_p vbn vss vss sky130_fd_pr__nfet_01v8 w=11.37 l=4 ad=3.297 as=3.297 pd=11.95 ps=11.95 $ the copy's 5.56 uA bias, 2.3 % up to match the trimmed copy, steered with it
xsteer0_p bo0_p pab o3p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ in on p1 and the gaps
xbypass0_p bo0_p pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* branch to si_int5, side p
xcopy1_p bc1_p g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=22.67 l=2 ad=6.574 as=6.574 pd=23.25 ps=23.25 $ K4 again, forward
xcopyc1_p bo1_p vbpc bc1_p vdd sky130_fd_pr__pfet_01v8 w=22.67 l=0.5 ad=6.574 as=6.574 pd=23.25 ps=23.25
xbsink1_p bo1_p vbn vss vss sky130_fd_pr__nfet_01v8 w=11.37 l=4 ad=3.297 as=3.297 pd=11.95 ps=11.95
xsteer1_p bo1_p pab o5p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass1_p bo1_p pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* storage pair, side n
xstore1_n xn g1_n vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=2 ad=31.32 as=31.32 pd=108.58 ps=108.58
xstore2_n xn g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=2 ad=31.32 as=31.32 pd=108.58 ps=108.58
xcstore1_n g1_n vdd sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xcstore2_n g2_n vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* cascode and Y source, side n
xcasc_n y_n vbc xn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=16.58 ps=16.58
xysrc_n y_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=32.58 ps=32.58
xsw1n_n y_n pae g1_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw1p_n y_n paeb g1_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2n_n y_n pbe g2_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsw2p_n y_n pbeb g2_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xdum1n_n g1_n paeb g1_n vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.67 as=0.67 pd=2.88 ps=2.88
xdum1p_n g1_n pae g1_n vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.67 as=0.67 pd=2.88 ps=2.88
xdum2n_n g2_n pbeb g2_n vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.67 as=0.67 pd=2.88 ps=2.88
xdum2p_n g2_n pbe g2_n vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.67 as=0.67 pd=2.88 ps=2.88

* fold-node sink, side n
xsink_n xn cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=0.5 ad=4.495 as=4.495 pd=16.08 ps=16.08
cwire_xn xn vss 20f $ wire-load estimate
cwire_y_n y_n vss 10f $ wire-load estimate

* branch to si_int3, side n
xcopy0_n bc0_n g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=22.67 l=2 ad=6.574 as=6.574 pd=23.25 ps=23.25
xcopyc0_n bo0_n vbpc bc0_n vdd sky130_fd_pr__pfet_01v8 w=22.67 l=0.5 ad=6.574 as=6.574 pd=23.25 ps=23.25
xbsink0_n bo0_n vbn vss vss sky130_fd_pr__nfet_01v8 w=11.37 l=4 ad=3.297 as=3.297 pd=11.95 ps=11.95
xsteer0_n bo0_n pab o3n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass0_n bo0_n pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* branch to si_int5, side n
xcopy1_n bc1_n g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=22.67 l=2 ad=6.574 as=6.574 pd=23.25 ps=23.25
xcopyc1_n bo1_n vbpc bc1_n vdd sky130_fd_pr__pfet_01v8 w=22.67 l=0.5 ad=6.574 as=6.574 pd=23.25 ps=23.25
xbsink1_n bo1_n vbn vss vss sky130_fd_pr__nfet_01v8 w=11.37 l=4 ad=3.297 as=3.297 pd=11.95 ps=11.95
xsteer1_n bo1_n pab o5n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass1_n bo1_n pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* common-mode loop
xcmfb vdd vss y_p y_n vref vbs cmfb_out pa pab pb pbb pse pseb sc_cmfb
cwire_cm cmfb_out vss 10f $ wire-load estimate of the CMFB line
.ends
