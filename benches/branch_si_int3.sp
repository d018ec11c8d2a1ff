si_int3 output branches, current gain against the stored current

* Gain is the change of each branch current over the change of device 2 across one input clock.

.include $ROOT/benches/cell_bench.inc
.include $ROOT/benches/ladder_design.inc
.include $ROOT/benches/sizing.inc
.csparam k3=ladder_k3 branch_bias=branch_bias3

* supply, bias and phases
vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vdd vss vbn vbs vbc vbp vbpc vref vbyp bench_bias
xphases p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb clocked_phases

* input: 4 uA differential for one clock, steered like a neighbour's branch
* It is set and cleared in p2 while bypassed, so only the p1 at 603 ns stores it.
isigp vdd sp pwl(0 0 550n 0 551n 2u 750n 2u 751n 0)
isign vdd sn pwl(0 0 550n 0 551n -2u 750n -2u 751n 0)
xstp sp p2b xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbyp sp p1b vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xstn sn p2b xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbyn sn p1b vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* destinations at the fold-node level
vo2p o2p 0 0.25
vo2n o2n 0 0.25
vo4p o4p 0 0.25
vo4n o4n 0 0.25

* cell under test, odd phasing: input on p1, device 2 on p2
xint vdd vss xp xn o2p o2n o4p o4n vbn vbs vbc vbp vbpc vref vbyp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb cm cm si_int3

* DC levels for nodes that only capacitors hold
* The 1 Gohm ties act only below a few hundred Hz. At the operating point they put the
* common-mode node at the sink reference and device 1's gate on Y, so both storage
* devices start near their bias and the common-mode loop is settled within a few clocks.
rcm cm vbs 1e9
rg1p xint.g1_p xint.y_p 1e9
rg1n xint.g1_n xint.y_n 1e9

.control
set num_threads=1
save i(vo2p) i(vo2n) i(vo4p) i(vo4n) v(cm) @m.xint.xstore2_p.msky130_fd_pr__pfet_01v8[id] @m.xint.xstore2_n.msky130_fd_pr__pfet_01v8[id]
tran 0.2n 800n

* device 2 and the branches, just before p2e opens at 595.5 ns and 795.5 ns
* That is when si_int2 and si_int4 take the branch currents.
* abs() takes the PMOS drain current's magnitude whatever sign the model gives it.
let i2p = abs(@m.xint.xstore2_p.msky130_fd_pr__pfet_01v8[id])
let i2n = abs(@m.xint.xstore2_n.msky130_fd_pr__pfet_01v8[id])
meas tran i2p_a find i2p at=595n
meas tran i2p_b find i2p at=795n
meas tran i2n_a find i2n at=595n
meas tran i2n_b find i2n at=795n
meas tran o2p_a find i(vo2p) at=595n
meas tran o2p_b find i(vo2p) at=795n
meas tran o2n_a find i(vo2n) at=595n
meas tran o2n_b find i(vo2n) at=795n
meas tran o4p_a find i(vo4p) at=595n
meas tran o4p_b find i(vo4p) at=795n
meas tran o4n_a find i(vo4n) at=595n
meas tran o4n_b find i(vo4n) at=795n
* the common-mode loop's node, which should hardly move between the two
meas tran cm_a find v(cm) at=595n
meas tran cm_b find v(cm) at=795n

* each branch's gain over K3, as an error in percent
let e2p = ((o2p_b - o2p_a) / (i2p_b - i2p_a) / k3 - 1) * 100
let e2n = ((o2n_b - o2n_a) / (i2n_b - i2n_a) / k3 - 1) * 100
let e4p = ((o4p_b - o4p_a) / (i2p_b - i2p_a) / k3 - 1) * 100
let e4n = ((o4n_b - o4n_a) / (i2n_b - i2n_a) / k3 - 1) * 100
* one figure a branch, each judged against the row
echo "branch_error_pct = $&e2p"
echo "branch_error_pct = $&e2n"
echo "branch_error_pct = $&e4p"
echo "branch_error_pct = $&e4n"

* each branch's current before the pulse, its copy less its bias sink, over the design bias
let s2p = o2p_a / branch_bias * 100
let s2n = o2n_a / branch_bias * 100
let s4p = o4p_a / branch_bias * 100
let s4n = o4n_a / branch_bias * 100
echo "sink_error_pct = $&s2p"
echo "sink_error_pct = $&s2n"
echo "sink_error_pct = $&s4p"
echo "sink_error_pct = $&s4n"
* analysis time for the log
rusage time
.endc
.end
