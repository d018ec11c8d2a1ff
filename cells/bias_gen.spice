* bias lines for the integrators, trim_dac and sense_load

.subckt bias_gen vdd vss iref vbn vbs vbc vbp vbpc vref vbyp idac isense

* NMOS reference, 2 uA/sq at L=4
* Every fixed sink in the cells scales from this density (W = 2 um per uA at L=4).
* iref has a diode of its own and the lines follow it through plain mirrors, with no
* loop back to iref, so a mirror error reaches the lines once.
xpass iref vdd nref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ always on, joins iref to the diode
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=20.58 ps=20.58 $ 10 uA diode
cwire_nref nref vss 20f $ wire-load estimate

* Y source gate, PMOS 0.5 uA/sq at L=2
* Run at 40 uA and decoupled to vdd, because the Y swings kick it and Jc follows.
xlegp vbp nref vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=80.58 ps=80.58 $ mirror of gain 4
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=160.58 ps=160.58 $ 40 uA, same density as the Y sources
xdecap_vbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 2 pF
cwire_vbp vbp vss 30f $ wire-load estimate

* sink gate
* The diode runs at 40 uA because vbn carries several pF of sink gates
* and must recover from the phase kicks within a few ns. An lvt cascode holds its
* drain at the fold-node level, where the mean and branch sinks have theirs. vbc comes
* from vbp, never from vbn, so the cascode can't hold the diode off at start-up.
xlegn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=160.58 ps=160.58 $ 40 uA, mirror of gain 1 from vbp
xncasc vbn vbc nfold vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=80.58 ps=80.58 $ cells' cascode density, so nfold sits at the fold level
xref nfold vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=80.58 ps=80.58 $ 40 uA diode
xdecap_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 2 pF
cwire_vbn vbn vss 50f $ wire-load estimate

* storage-gate target, storage density 0.5 uA/sq at L=2
xlegr rfold vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=20.58 ps=20.58
xrcasc vref vbc rfold vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=20.58 ps=20.58 $ holds the leg at the vbn diode's drain voltage
xrdiode vref vref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=40.58 ps=40.58 $ replica of a storage device at bias
cwire_vref vref vss 30f $ wire-load estimate

* lvt cascode gate, 0.5 uA per um of W at L=0.5
* The triode device under the diode lifts the fold nodes about 0.2 V above ground.
xlegc vbc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=40.58 ps=40.58
xcdiode vbc vbc cfold vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=20.58 ps=20.58
xctriode cfold vbc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ sets the fold-node level
cwire_vbc vbc vss 30f $ wire-load estimate

* bypass node, follower at the cascode density
* Its drain sits on a storage-density diode, near the level of Y, so it has the
* cascodes' drain voltage and DIBL no longer lifts vbyp above the fold nodes.
xbypload bypdrain bypdrain vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=80.58 ps=80.58 $ 20 uA at 0.5 uA/sq
xbypfollow bypdrain vbc vbyp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=40.58 ps=40.58 $ 20 uA, sources or sinks the bypassed branches
xbypsink vbyp vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=40.58 ps=40.58
cwire_vbyp vbyp vss 50f $ wire-load estimate

* PMOS branch cascode gate, 0.25 uA per um of W at L=0.5
xlegpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=20.58 ps=20.58
xpcdiode vbpc vbpc pcsrc vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=40.58 ps=40.58
xpctriode pcsrc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ leaves about 0.2 V across the copies
cwire_vbpc vbpc vss 30f $ wire-load estimate

* short-sink reference for the CMFB refresh level, 4 uA/um at L=0.5
* The lvt cascode holds the drain at the fold-node level, so the reference sees the
* sinks' own drain voltage and the short-channel DIBL error drops out.
* At 5 um of W the narrow-width effect lowers the density by 5 % at tt and 10 % at ss
* against the cells' 10.5 to 19.5 um sinks. At 7.5 um it is 1 % and 2 %.
xlegs vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=120.58 ps=120.58 $ 30 uA at the vbp density
xscasc vbs vbc sfold vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=60.58 ps=60.58 $ cells' cascode density, so sfold sits at the fold level
xsref sfold vbs vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=2.18 as=2.18 pd=8.08 ps=8.08 $ 30 uA at the sink density
xdecap_vbs vbs vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF against the refresh kicks of five cells
cwire_vbs vbs vss 50f $ wire-load estimate

* 5 uA outputs for trim_dac and sense_load
* The cascodes hold each sink at the vbn diode's drain voltage, while the PMOS diode
* it feeds moves from 0.4 V at ss to 1 V at ff.
xidac dfold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=10.58 ps=10.58
xdcasc idac vbc dfold vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=10.58 ps=10.58 $ 0.5 uA/um like the cells' cascodes
xisense ifold vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=10.58 ps=10.58
xicasc isense vbc ifold vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=10.58 ps=10.58
.ends
