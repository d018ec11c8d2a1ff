* si_int5: folded-cascode copier integrator with shared cascode, K5 = 0.271350
.include sc_cmfb.spice

.subckt si_int5 vdd vss xp xn o4p o4n outp outn vbn vbs vbc vbp vbpc vref vbyp
+ pa pab pae paeb pb pbb pbe pbeb pse pseb cmfb_out cmfb_in

* storage pair, side p
xstore1_p xp g1_p vdd vdd sky130_fd_pr__pfet_01v8 w=73.6 l=2 ad=21.344 as=21.344 pd=74.18 ps=74.18 $ 18.4 uA at 0.5 uA/sq, core scaled by 1/K5
xstore2_p xp g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=73.6 l=2 ad=21.344 as=21.344 pd=74.18 ps=74.18 $ same, the two share the fold node
xcstore1_p g1_p vdd sky130_fd_pr__cap_mim_m3_1 w=10.55 l=10.55 $ MST with one incoming branch on X, 1.30 pF with gate and Y
xcstore2_p g2_p vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ MST on p2 wants 1.23 pF, which the gates alone pass, so the 0.1 pF floor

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
xsink_p xp cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.5 ad=3.248 as=3.248 pd=11.78 ps=11.78 $ all 44.8 uA under CMFB, 4 uA/um at L=0.5, short for little gate C
cwire_xp xp vss 20f $ wire-load estimate
cwire_y_p y_p vss 10f $ wire-load estimate

* branch to si_int4, side p
xcopy0_p bc0_p g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=20.36 l=2 ad=5.904 as=5.904 pd=20.94 ps=20.94 $ K5 of the storage width plus 2 %, which its 0.24 V drain loses, 41 um2 for offset
xcopyc0_p bo0_p vbpc bc0_p vdd sky130_fd_pr__pfet_01v8 w=20.36 l=0.5 ad=5.904 as=5.904 pd=20.94 ps=20.94 $ cascode, leaves about 0.2 V across the copy
xbsink0_p bo0_p vbn vss vss sky130_fd_pr__nfet_01v8 w=10.19 l=4 ad=2.955 as=2.955 pd=10.77 ps=10.77 $ the copy's 5.04 uA at tt (4.99 uA design), steered with it
xsteer0_p bo0_p pab o4p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ in on p2 and the gaps
xbypass0_p bo0_p pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* termination into xn, side p
xcopy1_p bc1_p g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=20.28 l=2 ad=5.881 as=5.881 pd=20.86 ps=20.86 $ crossed z^-1 term, K5 plus 1.5 %, trimmed on the decay so that it also covers the cell's own growth
xcopyc1_p bo1_p vbpc bc1_p vdd sky130_fd_pr__pfet_01v8 w=40.56 l=0.5 ad=11.762 as=11.762 pd=41.14 ps=41.14 $ twice the copy, more drain voltage for it narrowed the corner spread
xbsink1_p bo1_p vbn vss vss sky130_fd_pr__nfet_01v8 w=10.14 l=4 ad=2.941 as=2.941 pd=10.72 ps=10.72 $ scaled with its copy
xsteer1_p bo1_p pbb xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ own input phase, device 2 held
xbypass1_p bo1_p pab vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* output to the pin, side p
xocopy_p oc_p g2_p vdd vdd sky130_fd_pr__pfet_01v8 w=41.29 l=2 ad=11.974 as=11.974 pd=41.87 ps=41.87 $ 2 K5 plus 3.4 % undoes the 6 dB insertion loss, 10 uA into the 0.7 V pin
xocopyc_p outp vbpc oc_p vdd sky130_fd_pr__pfet_01v8 w=41.29 l=0.5 ad=11.974 as=11.974 pd=41.87 ps=41.87 $ cascode for output resistance at the pin

* storage pair, side n
xstore1_n xn g1_n vdd vdd sky130_fd_pr__pfet_01v8 w=73.6 l=2 ad=21.344 as=21.344 pd=74.18 ps=74.18
xstore2_n xn g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=73.6 l=2 ad=21.344 as=21.344 pd=74.18 ps=74.18
xcstore1_n g1_n vdd sky130_fd_pr__cap_mim_m3_1 w=10.55 l=10.55
xcstore2_n g2_n vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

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
xsink_n xn cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.5 ad=3.248 as=3.248 pd=11.78 ps=11.78
cwire_xn xn vss 20f $ wire-load estimate
cwire_y_n y_n vss 10f $ wire-load estimate

* branch to si_int4, side n
xcopy0_n bc0_n g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=20.36 l=2 ad=5.904 as=5.904 pd=20.94 ps=20.94
xcopyc0_n bo0_n vbpc bc0_n vdd sky130_fd_pr__pfet_01v8 w=20.36 l=0.5 ad=5.904 as=5.904 pd=20.94 ps=20.94
xbsink0_n bo0_n vbn vss vss sky130_fd_pr__nfet_01v8 w=10.19 l=4 ad=2.955 as=2.955 pd=10.77 ps=10.77
xsteer0_n bo0_n pab o4n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass0_n bo0_n pbb vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* termination into xp, side n
xcopy1_n bc1_n g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=20.28 l=2 ad=5.881 as=5.881 pd=20.86 ps=20.86
xcopyc1_n bo1_n vbpc bc1_n vdd sky130_fd_pr__pfet_01v8 w=40.56 l=0.5 ad=11.762 as=11.762 pd=41.14 ps=41.14
xbsink1_n bo1_n vbn vss vss sky130_fd_pr__nfet_01v8 w=10.14 l=4 ad=2.941 as=2.941 pd=10.72 ps=10.72
xsteer1_n bo1_n pbb xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypass1_n bo1_n pab vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* output to the pin, side n
xocopy_n oc_n g2_n vdd vdd sky130_fd_pr__pfet_01v8 w=41.29 l=2 ad=11.974 as=11.974 pd=41.87 ps=41.87 $ on the pin in both phases, valid through p1 while device 2 holds
xocopyc_n outn vbpc oc_n vdd sky130_fd_pr__pfet_01v8 w=41.29 l=0.5 ad=11.974 as=11.974 pd=41.87 ps=41.87

* common-mode loop
xcmfb vdd vss y_p y_n vref vbs cmfb_out pa pab pb pbb pse pseb sc_cmfb
cwire_cm cmfb_out vss 10f $ wire-load estimate of the CMFB line
.ends
