si_int4 output branches, current gain against the stored current

* Gain is the change of each branch current over the change of device 2 across one input clock.

.include $ROOT/benches/cell_bench.inc
.include $ROOT/benches/ladder_design.inc
.include $ROOT/benches/sizing.inc
.csparam k4=ladder_k4 branch_bias=branch_bias4

* supply, bias and phases
vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vdd vss vbn vbs vbc vbp vbpc vref vbyp bench_bias
xphases p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb clocked_phases

* input: 4 uA differential for one clock, steered like a neighbour's branch
* It is set and cleared in p1 while bypassed, so only the p2 at 703 ns stores it.
isigp vdd sp pwl(0 0 650n 0 651n 2u 850n 2u 851n 0)
isign vdd sn pwl(0 0 650n 0 651n -2u 850n -2u 851n 0)
xstp sp p1b xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbyp sp p2b vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xstn sn p1b xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbyn sn p2b vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* destinations at the fold-node level
vo3p o3p 0 0.25
vo3n o3n 0 0.25
vo5p o5p 0 0.25
vo5n o5n 0 0.25

* cell under test, even phasing: input on p2, device 2 on p1
xint vdd vss xp xn o3p o3n o5p o5n vbn vbs vbc vbp vbpc vref vbyp
+ p2 p2b p2e p2eb p1 p1b p1e p1eb pse pseb cm cm si_int4

* DC levels for nodes that only capacitors hold
* The 1 Gohm ties act only below a few hundred Hz. p1e starts low, so device 2's gate is the
* one left floating at the operating point here. The ties put the common-mode node at the sink
* reference and that gate on Y, so both storage devices start near their bias.
rcm cm vbs 1e9
rg2p xint.g2_p xint.y_p 1e9
rg2n xint.g2_n xint.y_n 1e9

.control
set num_threads=1
save i(vo3p) i(vo3n) i(vo5p) i(vo5n) v(cm) @m.xint.xstore2_p.msky130_fd_pr__pfet_01v8[id] @m.xint.xstore2_n.msky130_fd_pr__pfet_01v8[id]
tran 0.2n 900n

* device 2 and the branches, just before p1e opens at 695.5 ns and 895.5 ns
* That is when si_int3 and si_int5 take the branch currents.
* abs() takes the PMOS drain current's magnitude whatever sign the model gives it.
let i2p = abs(@m.xint.xstore2_p.msky130_fd_pr__pfet_01v8[id])
let i2n = abs(@m.xint.xstore2_n.msky130_fd_pr__pfet_01v8[id])
meas tran i2p_a find i2p at=695n
meas tran i2p_b find i2p at=895n
meas tran i2n_a find i2n at=695n
meas tran i2n_b find i2n at=895n
meas tran o3p_a find i(vo3p) at=695n
meas tran o3p_b find i(vo3p) at=895n
meas tran o3n_a find i(vo3n) at=695n
meas tran o3n_b find i(vo3n) at=895n
meas tran o5p_a find i(vo5p) at=695n
meas tran o5p_b find i(vo5p) at=895n
meas tran o5n_a find i(vo5n) at=695n
meas tran o5n_b find i(vo5n) at=895n
* the common-mode loop's node, which should hardly move between the two
meas tran cm_a find v(cm) at=695n
meas tran cm_b find v(cm) at=895n

* each branch's gain over K4, as an error in percent
let e3p = ((o3p_b - o3p_a) / (i2p_b - i2p_a) / k4 - 1) * 100
let e3n = ((o3n_b - o3n_a) / (i2n_b - i2n_a) / k4 - 1) * 100
let e5p = ((o5p_b - o5p_a) / (i2p_b - i2p_a) / k4 - 1) * 100
let e5n = ((o5n_b - o5n_a) / (i2n_b - i2n_a) / k4 - 1) * 100
echo "branch_error_pct = $&e3p"
echo "branch_error_pct = $&e3n"
echo "branch_error_pct = $&e5p"
echo "branch_error_pct = $&e5n"

* each branch's current before the pulse, its copy less its bias sink, over the design bias
let s3p = o3p_a / branch_bias * 100
let s3n = o3n_a / branch_bias * 100
let s5p = o5p_a / branch_bias * 100
let s5n = o5n_a / branch_bias * 100
echo "sink_error_pct = $&s3p"
echo "sink_error_pct = $&s3n"
echo "sink_error_pct = $&s5p"
echo "sink_error_pct = $&s5n"
rusage time
.endc
.end
