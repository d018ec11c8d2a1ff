si_int1 output branch and termination, current gain against the stored current

* The forward branch's gain is the change of its current over the change of device 2 across one
* input clock. The termination is read from the decay of the stored difference after that clock.

.include $ROOT/benches/cell_bench.inc
.include $ROOT/benches/ladder_design.inc
.include $ROOT/benches/sizing.inc
.csparam k1=ladder_k1 branch_bias=branch_bias1

* bench copy: bias, the cell on its pins, the destination at the fold-node level
.subckt branch_copy vdd vss p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb o2p o2n step=0
xbias vdd vss vbn vbs vbc vbp vbpc vref vbyp bench_bias

* photodiode and replica, each at the 10 uA mean with half the differential step on top
* The step is set and cleared in p2, while pbb steers the pins to vbyp, so only the p1 near
* 610 ns stores it.
ipd vdd inp pwl(0 10u 550n 10u 551n {10u + step/2} 750n {10u + step/2} 751n 10u)
cpd inp 0 1p
irep vdd inn pwl(0 10u 550n 10u 551n {10u - step/2} 750n {10u - step/2} 751n 10u)

* wiring and a back branch's steering switch on each fold node
cfoldp xp 0 30f
cfoldn xn 0 30f

* cell under test, odd phasing: input on p1, device 2 on p2
xint vdd vss inp inn xp xn o2p o2n vbn vbs vbc vbp vbpc vref vbyp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb cm cm si_int1

* DC levels for nodes that only capacitors hold, as in the other branch benches
rcm cm vbs 1e9
rg1p xint.g1_p xint.y_p 1e9
rg1n xint.g1_n xint.y_n 1e9
.ends

* supply and clock_gen's own phases
* The termination is read from the decay, which takes in every hold step, so the phases are
* the ladder's own. With the ideal phases of cell_bench.inc a lone cell grows by up to 1.4 %
* a clock, which the decay reads as termination.
vsup vdd 0 {vdd}
vgnd vss 0 0
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclk clk_src clk 1k
xclock vdd vss clk clkd p1 p1b p2 p2b p1e p1eb p2e p2eb pse pseb clock_gen

* a copy with the 4 uA differential step, and a reference copy without it
* Every figure is the difference of the two, so the start-up's slow drift drops out. Left in,
* a drift of 5 nA over the two clocks of the decay moves the termination's figure by 2 %.
xstep vdd vss p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb so2p so2n branch_copy step=4u
xref vdd vss p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb ro2p ro2n branch_copy step=0
vso2p so2p 0 0.25
vso2n so2n 0 0.25
vro2p ro2p 0 0.25
vro2n ro2n 0 0.25

* device 2 through replicas
* Extraction renames the drawn cell's devices and keeps its nets, so each device 2 is copied
* with its own gate and drain voltages onto a pfet of the same size and read through an ammeter.
* The replica has the eight fingers that layout/si_int1.py draws, because the models' current
* per um rises as fingers narrow, and one 108 um finger carries 4.8 % less than eight of 13.5 um.
erg2p rg2p 0 xstep.xint.g2_p 0 1
erg2n rg2n 0 xstep.xint.g2_n 0 1
erxp rxp 0 xstep.xp 0 1
erxn rxn 0 xstep.xn 0 1
xrep2p rd2p rg2p vdd vdd sky130_fd_pr__pfet_01v8 w={store_w1} l=2 nf=8 ad={0.29 * store_w1} as={0.29 * store_w1} pd={store_w1 + 0.58} ps={store_w1 + 0.58}
xrep2n rd2n rg2n vdd vdd sky130_fd_pr__pfet_01v8 w={store_w1} l=2 nf=8 ad={0.29 * store_w1} as={0.29 * store_w1} pd={store_w1 + 0.58} ps={store_w1 + 0.58}
vrep2p rd2p rxp 0
vrep2n rd2n rxn 0
erg2pr rg2pr 0 xref.xint.g2_p 0 1
erg2nr rg2nr 0 xref.xint.g2_n 0 1
erxpr rxpr 0 xref.xp 0 1
erxnr rxnr 0 xref.xn 0 1
xrep2pr rd2pr rg2pr vdd vdd sky130_fd_pr__pfet_01v8 w={store_w1} l=2 nf=8 ad={0.29 * store_w1} as={0.29 * store_w1} pd={store_w1 + 0.58} ps={store_w1 + 0.58}
xrep2nr rd2nr rg2nr vdd vdd sky130_fd_pr__pfet_01v8 w={store_w1} l=2 nf=8 ad={0.29 * store_w1} as={0.29 * store_w1} pd={store_w1 + 0.58} ps={store_w1 + 0.58}
vrep2pr rd2pr rxpr 0
vrep2nr rd2nr rxnr 0

.control
set num_threads=1
save v(p2e) i(vso2p) i(vso2n) i(vro2p) i(vro2n) i(vrep2p) i(vrep2n) i(vrep2pr) i(vrep2nr)
tran 0.2n 1030n

* device 2 and the branch, 1 ns before p2e opens (near 810 and 1010 ns)
* That is when si_int2 takes the branch current. The edge moves by several ns between
* corners, so each time is taken from the edge itself.
meas tran open_b when v(p2e)=0.9 fall=5
meas tran open_c when v(p2e)=0.9 fall=6
let read_b = open_b - 1n
let read_c = open_c - 1n
let d2p = i(vrep2p) - i(vrep2pr)
let d2n = i(vrep2n) - i(vrep2nr)
let do2p = i(vso2p) - i(vro2p)
let do2n = i(vso2n) - i(vro2n)
meas tran i2p_b find d2p at=$&read_b
meas tran i2n_b find d2n at=$&read_b
meas tran o2p_b find do2p at=$&read_b
meas tran o2p_c find do2p at=$&read_c
meas tran o2n_b find do2n at=$&read_b
meas tran o2n_c find do2n at=$&read_c
meas tran o2p_a find i(vro2p) at=$&read_b
meas tran o2n_a find i(vro2n) at=$&read_b

* forward branch's gain over K1, as an error in percent
let e2p = (o2p_b / i2p_b / k1 - 1) * 100
let e2n = (o2n_b / i2n_b / k1 - 1) * 100
echo "branch_error_pct = $&e2p"
echo "branch_error_pct = $&e2n"

* crossed termination, from one clock's decay of the forward branch's differential step
* With no input after the step, the next p1 takes the termination off the state, so the
* step falls by 1 - K1 - the cell's own leak. The leak is counted here as part of the
* termination, since the two can't be told apart at the cell's pins.
let ratio = (o2p_c - o2n_c) / (o2p_b - o2n_b)
let et = ((1 - ratio) / k1 - 1) * 100
echo "branch_error_pct = $&et"

* forward branch's current at zero signal, its copy less its bias sink, over the design bias
let s2p = o2p_a / branch_bias * 100
let s2n = o2n_a / branch_bias * 100
echo "sink_error_pct = $&s2p"
echo "sink_error_pct = $&s2n"
* analysis time for the log
rusage time
.endc
.end
