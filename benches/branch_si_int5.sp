si_int5 output branches, current gain against the stored current

* Gain is the change of each branch current over the change of device 2 across one input clock.

.include $ROOT/benches/cell_bench.inc
.include $ROOT/benches/ladder_design.inc
.include $ROOT/benches/sizing.inc
.csparam k5=ladder_k5 branch_bias=branch_bias5

* supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vdd vss vbn vbs vbc vbp vbpc vref vbyp bench_bias

* clock_gen's own phases, so each storage switch leaves its charge as in the ladder
* The termination is read from the decay, which takes in every hold step. With the ideal
* phases of cell_bench.inc the cell grew by 1.4 % a clock at ss and shrank at ff.
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclk clk_src clk 1k
xclock vdd vss clk clkd p1 p1b p2 p2b p1e p1eb p2e p2eb pse pseb clock_gen

* input: 4 uA differential for one clock, steered like a neighbour's branch
* It is set and cleared in p2 while bypassed, so only the next p1 (near 616 ns) stores it.
isigp vdd sp pwl(0 0 550n 0 551n 2u 750n 2u 751n 0)
isign vdd sn pwl(0 0 550n 0 551n -2u 750n -2u 751n 0)
xstp sp p2b xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbyp sp p1b vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xstn sn p2b xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbyn sn p1b vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* forward branch at the fold-node level, pins at the next stage's diode level
vo4p o4p 0 0.25
vo4n o4n 0 0.25
voutp outp 0 0.7
voutn outn 0 0.7

* cell under test, odd phasing: input on p1, device 2 on p2
xint vdd vss xp xn o4p o4n outp outn vbn vbs vbc vbp vbpc vref vbyp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb cm cm si_int5

* DC levels for nodes that only capacitors hold
* The 1 Gohm ties act only below a few hundred Hz. At the operating point they put the
* common-mode node at the sink reference and device 1's gate on Y, so both storage
* devices start near their bias and the common-mode loop is settled within a few clocks.
rcm cm vbs 1e9
rg1p xint.g1_p xint.y_p 1e9
rg1n xint.g1_n xint.y_n 1e9

.control
set num_threads=1
save v(p2e) i(vo4p) i(vo4n) i(voutp) i(voutn) v(cm) @m.xint.xstore2_p.msky130_fd_pr__pfet_01v8[id] @m.xint.xstore2_n.msky130_fd_pr__pfet_01v8[id]
tran 0.2n 1030n

* device 2 and the branches, 1 ns before p2e opens (near 610, 810 and 1010 ns)
* That is when si_int4 takes the branch current and the pins' next stage reads the output.
* The edge moves by several ns between corners, so each time is taken from the edge itself.
* abs() takes the PMOS drain current's magnitude whatever sign the model gives it.
let i2p = abs(@m.xint.xstore2_p.msky130_fd_pr__pfet_01v8[id])
let i2n = abs(@m.xint.xstore2_n.msky130_fd_pr__pfet_01v8[id])
meas tran open_a when v(p2e)=0.9 fall=4
meas tran open_b when v(p2e)=0.9 fall=5
meas tran open_c when v(p2e)=0.9 fall=6
let read_a = open_a - 1n
let read_b = open_b - 1n
let read_c = open_c - 1n
meas tran i2p_a find i2p at=$&read_a
meas tran i2p_b find i2p at=$&read_b
meas tran i2p_c find i2p at=$&read_c
meas tran i2n_a find i2n at=$&read_a
meas tran i2n_b find i2n at=$&read_b
meas tran i2n_c find i2n at=$&read_c
meas tran o4p_a find i(vo4p) at=$&read_a
meas tran o4p_b find i(vo4p) at=$&read_b
meas tran o4n_a find i(vo4n) at=$&read_a
meas tran o4n_b find i(vo4n) at=$&read_b
meas tran outp_a find i(voutp) at=$&read_a
meas tran outp_b find i(voutp) at=$&read_b
meas tran outn_a find i(voutn) at=$&read_a
meas tran outn_b find i(voutn) at=$&read_b
* the common-mode loop's node, which should hardly move between the two
meas tran cm_a find v(cm) at=$&read_a
meas tran cm_b find v(cm) at=$&read_b

* forward branch over K5, output copies over 2 K5, as errors in percent
let e4p = ((o4p_b - o4p_a) / (i2p_b - i2p_a) / k5 - 1) * 100
let e4n = ((o4n_b - o4n_a) / (i2n_b - i2n_a) / k5 - 1) * 100
let eoutp = ((outp_b - outp_a) / (i2p_b - i2p_a) / (2 * k5) - 1) * 100
let eoutn = ((outn_b - outn_a) / (i2n_b - i2n_a) / (2 * k5) - 1) * 100

* termination from the decay of the stored difference
* Its current joins the input at the fold node, so it is read from device 2 instead. With no
* input after the second read, the difference falls by (1 - termination gain - leak) a clock.
* The cell's own leak is counted as part of its termination, because the ladder sees the two
* together.
let decay = (i2p_c - i2n_c) / (i2p_b - i2n_b)
let eterm = ((1 - decay) / k5 - 1) * 100

* one figure a branch, each judged against the row
echo "branch_error_pct = $&e4p"
echo "branch_error_pct = $&e4n"
echo "branch_error_pct = $&eoutp"
echo "branch_error_pct = $&eoutn"
echo "branch_error_pct = $&eterm"

* forward branch's current before the pulse, its copy less its bias sink, over the design bias
let s4p = o4p_a / branch_bias * 100
let s4n = o4n_a / branch_bias * 100
echo "sink_error_pct = $&s4p"
echo "sink_error_pct = $&s4n"
* analysis time for the log
rusage time
.endc
.end
