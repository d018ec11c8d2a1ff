* sense_load: current-to-voltage load for the trim comparator, with the half-step shift on inn
.subckt sense_load vdd vss inp inn outp outn cmpp cmpn cal calb ibias p1 p1b p2 p2b

* shift bias
XMdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=125  $ same 40 nA unit as trim_dac
XMshift cmpn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 40 nA half step into the inn side

* pass to the pins while cal is low
XMpassnp outp calb inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpasspp outp cal inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpassnn outn calb inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpasspn outn cal inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* into the load while cal is high
XMloadnp cmpp cal inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMloadpp cmpp calb inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMloadnn cmpn cal inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMloadpn cmpn calb inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode load
XMdiodep cmpp cmpp vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 800 um2 a side toward 0.1 % matching
XMdioden cmpn cmpn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 800 um2 a side toward 0.1 % matching

* wire-load estimate
Cwirep cmpp vss 20f
Cwiren cmpn vss 20f
.ends sense_load
