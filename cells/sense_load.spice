* sense_load: current-to-voltage load for the trim comparator, with input crossing and the half-step shift on cmpn
.subckt sense_load vdd vss inp inn outp outn cmpp cmpn cal calb cross crossb ibias p1 p1b p2 p2b

* shift bias
XMdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=125  $ same 40 nA unit as trim_dac
XMshift cmpn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 40 nA half step into the cmpn side

* pass to the pins while cal is low
* The pins sit near 0.8 V on the next stage. At ss, 1.62 V and -40 C the two halves' thresholds add
* up to more than the supply, so near mid-rail neither conducts well: 2 um standard gates dropped
* 388 mV at an 18.3 uA peak, and 16 um LVT NMOS with a 2 um PMOS held the output within 0.1 % only
* up to a pin at 0.867 V. The wide halves carry the current through that dead zone.
XMpassnp outp calb inp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ compliance to 1.01 V at ss
XMpasspp outp cal inp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ takes over above the NMOS's reach
XMpassnn outn calb inn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMpasspn outn cal inn vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* into the load while cal is high
* The load nodes sit near 0.76 V, where at ss, 1.62 V and -40 C neither half of a minimum gate
* conducts 10 uA, so si_int5's output would sit about 0.45 V above them. The NMOS halves on this path
* are LVT and 8 um wide, which holds the two gates in series to about 20 mV there.
XMloadnp sensep cal inp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMloadpp sensep calb inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMloadnn sensen cal inn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMloadpn sensen calb inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* crossing
* These gates only carry the signal current in series, so their mismatch moves node voltages and not the
* current into the diodes. They match the cal gates, and one of each pair always conducts, so sensep and
* sensen never float while cal is low.
XMdirnp cmpp crossb sensep vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdirpp cmpp cross sensep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdirnn cmpn crossb sensen vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdirpn cmpn cross sensen vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcrsnp cmpn cross sensep vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcrspp cmpn crossb sensep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcrsnn cmpp cross sensen vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcrspn cmpp crossb sensen vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode load
XMdiodep cmpp cmpp vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 800 um2 a side toward 0.1 % matching
XMdioden cmpn cmpn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 800 um2 a side toward 0.1 % matching

* wire-load estimate
Cwiresp sensep vss 10f
Cwiresn sensen vss 10f
Cwirep cmpp vss 20f
Cwiren cmpn vss 20f
.ends sense_load
