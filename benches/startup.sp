Skalder startup: supply ramp, reset release, offset trim with the input at zero
.include $ROOT/cells/skalder_top.spice
.include $ROOT/benches/whole_circuit.inc
.include $ROOT/benches/sizing.inc

* supply ramps over 1 us, reset released at 1.55 us, clock 0 of the trim at 1.6 us
vdd vdd 0 pwl(0 0 1u {vdd})
vbench vbench 0 pwl(0 0 1u {vdd})
vrst rst_src 0 pwl(0 0 1.55u 0 1.551u {vdd})
rrst rst_src rst_n 1k

* photodiode at its mean, replica
ipd vbench inp 10u
cpd inp 0 1p
irep vbench inn 10u

* si_int1's storage currents through replicas
* Extraction renames the drawn cell's devices and keeps its nets, so each storage device
* is copied here with its own gate and drain voltages and read through an ammeter. The
* replicas have the drawn eight fingers, because the models' current per um rises as
* fingers narrow.
erg1p rg1p 0 xdut.xint1.g1_p 0 1
erg1n rg1n 0 xdut.xint1.g1_n 0 1
erg2p rg2p 0 xdut.xint1.g2_p 0 1
erg2n rg2n 0 xdut.xint1.g2_n 0 1
erxp rxp 0 xdut.x1p 0 1
erxn rxn 0 xdut.x1n 0 1
xrep1p rd1p rg1p vdd vdd sky130_fd_pr__pfet_01v8 w={store_w1} l=2 nf=8 ad={0.29 * store_w1} as={0.29 * store_w1} pd={store_w1 + 0.58} ps={store_w1 + 0.58}
xrep1n rd1n rg1n vdd vdd sky130_fd_pr__pfet_01v8 w={store_w1} l=2 nf=8 ad={0.29 * store_w1} as={0.29 * store_w1} pd={store_w1 + 0.58} ps={store_w1 + 0.58}
xrep2p rd2p rg2p vdd vdd sky130_fd_pr__pfet_01v8 w={store_w1} l=2 nf=8 ad={0.29 * store_w1} as={0.29 * store_w1} pd={store_w1 + 0.58} ps={store_w1 + 0.58}
xrep2n rd2n rg2n vdd vdd sky130_fd_pr__pfet_01v8 w={store_w1} l=2 nf=8 ad={0.29 * store_w1} as={0.29 * store_w1} pd={store_w1 + 0.58} ps={store_w1 + 0.58}
vrep1p rd1p rxp 0
vrep1n rd1n rxn 0
vrep2p rd2p rxp 0
vrep2n rd2n rxn 0

.control
set num_threads=1
save i(voutp) i(voutn) v(trim_done) v(rst_n) v(xdut.cal)
save i(vrep1p) i(vrep1n) i(vrep2p) i(vrep2n)
save @m.xdut.xint2.xstore1_p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint2.xstore1_n.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint2.xstore2_p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint2.xstore2_n.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xint3.xstore1_p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint3.xstore1_n.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint3.xstore2_p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint3.xstore2_n.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xint4.xstore1_p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint4.xstore1_n.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint4.xstore2_p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint4.xstore2_n.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xint5.xstore1_p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint5.xstore1_n.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint5.xstore2_p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint5.xstore2_n.msky130_fd_pr__pfet_01v8[id]
* one 'time:' line a time point in the log, for tools/main_job.py
trace time
* The print step (1 ns) is also the maximum step. Longer ones moved THD at ss by 4 to 10 dB
* (Simulation speed, Maximum step).
tran 1n 25.4u
let start = 1.6u
let idiff = (i(voutp) - i(voutn)) * 1e9

* end of the wait: cal rises on clock 81, the 82nd edge after reset release, and the
* outputs leave the pins
meas tran cal_at when v(xdut.cal)=0.9 rise=1
let cal_clock = floor((cal_at - start) / 200n)
echo "cal_clock = $&cal_clock"

* untrimmed, clock by clock to the end of the wait, at the end of the held phase
let before_clocks = vector(cal_clock)
let n = 0
while n < cal_clock
  let instant = start + n * 200n + 90n
  meas tran clock_sample find idiff at=$&instant
  let before_clocks[n] = clock_sample
  let n = n + 1
end

* offset_before_na is the mean of the last five clocks of the wait. The clock from which the
* offset stays within 10 nA of that figure shows how much of the wait the ladder needed.
let before = mean(before_clocks[cal_clock - 5, cal_clock - 1])
let settled_clock = 0
let n = 0
while n < cal_clock
  if abs(before_clocks[n] - before) >= 10
    let settled_clock = n + 1
  end
  let n = n + 1
end
echo "offset_before_na = $&before"
echo "offset_settled_clock = $&settled_clock"

set simplot = $curplot
setplot new
let index = vector({$simplot}.cal_clock)
let before_clocks = {$simplot}.before_clocks
setscale index
wrdata offset_before.dat before_clocks
setplot $simplot

* storage currents on the last clock of the wait, for bias_error_pct
* si_int1 to si_int5, devices 1 and 2, sides p and n
let bias_at = start + (cal_clock - 1) * 200n + 90n
let stored = vector(20)

meas tran stored0 find i(vrep1p) at=$&bias_at
let stored[0] = stored0
meas tran stored1 find i(vrep1n) at=$&bias_at
let stored[1] = stored1
meas tran stored2 find i(vrep2p) at=$&bias_at
let stored[2] = stored2
meas tran stored3 find i(vrep2n) at=$&bias_at
let stored[3] = stored3
meas tran stored4 find @m.xdut.xint2.xstore1_p.msky130_fd_pr__pfet_01v8[id] at=$&bias_at
let stored[4] = stored4
meas tran stored5 find @m.xdut.xint2.xstore1_n.msky130_fd_pr__pfet_01v8[id] at=$&bias_at
let stored[5] = stored5
meas tran stored6 find @m.xdut.xint2.xstore2_p.msky130_fd_pr__pfet_01v8[id] at=$&bias_at
let stored[6] = stored6
meas tran stored7 find @m.xdut.xint2.xstore2_n.msky130_fd_pr__pfet_01v8[id] at=$&bias_at
let stored[7] = stored7
meas tran stored8 find @m.xdut.xint3.xstore1_p.msky130_fd_pr__pfet_01v8[id] at=$&bias_at
let stored[8] = stored8
meas tran stored9 find @m.xdut.xint3.xstore1_n.msky130_fd_pr__pfet_01v8[id] at=$&bias_at
let stored[9] = stored9
meas tran stored10 find @m.xdut.xint3.xstore2_p.msky130_fd_pr__pfet_01v8[id] at=$&bias_at
let stored[10] = stored10
meas tran stored11 find @m.xdut.xint3.xstore2_n.msky130_fd_pr__pfet_01v8[id] at=$&bias_at
let stored[11] = stored11
meas tran stored12 find @m.xdut.xint4.xstore1_p.msky130_fd_pr__pfet_01v8[id] at=$&bias_at
let stored[12] = stored12
meas tran stored13 find @m.xdut.xint4.xstore1_n.msky130_fd_pr__pfet_01v8[id] at=$&bias_at
let stored[13] = stored13
meas tran stored14 find @m.xdut.xint4.xstore2_p.msky130_fd_pr__pfet_01v8[id] at=$&bias_at
let stored[14] = stored14
meas tran stored15 find @m.xdut.xint4.xstore2_n.msky130_fd_pr__pfet_01v8[id] at=$&bias_at
let stored[15] = stored15
meas tran stored16 find @m.xdut.xint5.xstore1_p.msky130_fd_pr__pfet_01v8[id] at=$&bias_at
let stored[16] = stored16
meas tran stored17 find @m.xdut.xint5.xstore1_n.msky130_fd_pr__pfet_01v8[id] at=$&bias_at
let stored[17] = stored17
meas tran stored18 find @m.xdut.xint5.xstore2_p.msky130_fd_pr__pfet_01v8[id] at=$&bias_at
let stored[18] = stored18
meas tran stored19 find @m.xdut.xint5.xstore2_n.msky130_fd_pr__pfet_01v8[id] at=$&bias_at
let stored[19] = stored19

* wrdata of a short vector needs a plot of its own with an index scale
set simplot = $curplot
setplot new
let index = vector(20)
let stored = {$simplot}.stored
setscale index
wrdata storage_bias.dat stored
setplot $simplot

* trimmed: five clocks from the first whole clock after trim_done, outputs back on the pins
meas tran done_at when v(trim_done)=0.9 rise=1
let clocks = (done_at - start) / 200n
echo "trim_clocks = $&clocks"
let after = 0
let n = 0
while n < 5
  let instant = start + (ceil(clocks) + n) * 200n + 90n
  meas tran sample find idiff at=$&instant
  let after = after + sample / 5
  let n = n + 1
end
echo "offset_after_na = $&after"
rusage time
.endc
.end
