* sense path settling at the SAR's decision instant, after cal rises and after the largest search step

* events, on SAR clock edges every 200 ns
* The allowance is 4 clocks ahead of the 2-clock slot, so the first decision after cal rises takes the
* strobe 5 clocks and 94 ns after that edge, and a decision inside the search takes it 1 clock and 94 ns
* after the code changes. The strobe is read as p1eb starts to rise, before the latch kicks its inputs.
.param period=200n strobe=94n
.param allowance=4 settled=1u
.param cal_at=600n
.param step_at={cal_at + (allowance + 2) * period + settled}
.param stop_time={step_at + 2 * period + settled}
.csparam period=period strobe=strobe allowance=allowance cal_at=cal_at step_at=step_at
.csparam stop_time=stop_time settled=settled

* stand-in offset
* The offset puts the sensed current 20 nA above the trip point once bit 5 is cleared: mid-code adds
* +20 nA, code 0100000 adds -1.26 uA, and the sense load shifts the trip by +40 nA.
.param residual_na=20
.param offset_na={1260 + 40 + residual_na}
.param step_na=-1280
.csparam step_na=step_na

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsig vsig 0 {vdd}

* bias_gen legs
Isense isense vss 5u
Idac idac vss 5u

* phases, 200 ns period
.include $ROOT/benches/cell_bench.inc
xphases p1 p1b p2 p2b p1eb strobe_phases

* SAR outputs
* Each bridge output moves 1 ns after the clock edge with a 1 ns edge, and trim_io buffers it as in
* skalder_top. cal, enable and code6 rise together at the end of the wait, then bit 5 is cleared and
* bit 4 tried.
Vcal cal_d 0 PWL(0 0 {cal_at + 1n} 0 {cal_at + 2n} {vdd})
Venable enable_d 0 PWL(0 0 {cal_at + 1n} 0 {cal_at + 2n} {vdd})
Vcode6 code_d6 0 PWL(0 0 {cal_at + 1n} 0 {cal_at + 2n} {vdd} {step_at + 1n} {vdd} {step_at + 2n} 0)
Vcode5 code_d5 0 PWL(0 0 {step_at + 1n} 0 {step_at + 2n} {vdd})
Vcode4 code_d4 0 0
Vcode3 code_d3 0 0
Vcode2 code_d2 0 0
Vcode1 code_d1 0 0
Vcode0 code_d0 0 0
Vcross cross_d 0 0
Vdone done_d 0 0
Xio vdd vss cmp cmp_d code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 code_d6
+ enable_d cal_d cross_d done_d code0 code1 code2 code3 code4 code5 code6 enable enableb
+ cal calb cross crossb done trim_io

* si_int5 output stand-in, 10 uA a side through a PMOS cascode
Iinp vsig srcp {10u + offset_na * 0.5n}
Iinn vsig srcn {10u - offset_na * 0.5n}
Vcas vcas 0 0
XMcasp inp vcas srcp srcp sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcasn inn vcas srcn srcn sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cnodep inp 0 100f
Cnoden inn 0 100f

* next stage on the pins
XMnextp outp outp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnextn outn outn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cnextp outp 0 200f
Cnextn outn 0 200f

* circuit under test
Xdac vdd vss code0 code1 code2 code3 code4 code5 code6 enable idac inp inn trim_dac
Xload vdd vss inp inn outp outn cmpp cmpn cal calb cross crossb isense p1 p1b p2 p2b sense_load
Xcmp vdd vss cmpp cmpn p1eb cmp cmpb strongarm

* wire loads between blocks, as in skalder_top
Cwireinp inp vss 40f
Cwireinn inn vss 40f
Cwirecmpp cmpp vss 10f
Cwirecmpn cmpn vss 10f

.control
set num_threads=1
save v(cmpp) v(cmpn)
tran 1n $&stop_time
let vdiff = v(cmpp) - v(cmpn)

* A failed meas leaves its vector as it was, so each one starts at a value that no reading can reach.
let missing = 1e99

* strobes after cal rises, and settled at mid-code
let cal_clock1 = missing
let cal_clock2 = missing
let cal_clock3 = missing
let cal_clock4 = missing
let cal_clock5 = missing
let cal_decision = missing
let cal_settled = missing
let at_clock1 = cal_at + period + strobe
let at_clock2 = cal_at + 2 * period + strobe
let at_clock3 = cal_at + 3 * period + strobe
let at_clock4 = cal_at + 4 * period + strobe
let at_clock5 = cal_at + 5 * period + strobe
let at_cal_decision = cal_at + (allowance + 1) * period + strobe
let at_cal_settled = at_cal_decision + settled
meas tran cal_clock1 find vdiff at=$&at_clock1
meas tran cal_clock2 find vdiff at=$&at_clock2
meas tran cal_clock3 find vdiff at=$&at_clock3
meas tran cal_clock4 find vdiff at=$&at_clock4
meas tran cal_clock5 find vdiff at=$&at_clock5
meas tran cal_decision find vdiff at=$&at_cal_decision
meas tran cal_settled find vdiff at=$&at_cal_settled

* strobe after the bit 5 step, and settled at its code
let step_decision = missing
let step_settled = missing
let at_step_decision = step_at + period + strobe
let at_step_settled = at_step_decision + settled
meas tran step_decision find vdiff at=$&at_step_decision
meas tran step_settled find vdiff at=$&at_step_settled

let found = cal_clock1 lt 1e98 and cal_clock2 lt 1e98 and cal_clock3 lt 1e98 and cal_clock4 lt 1e98
let found = found and cal_clock5 lt 1e98 and cal_decision lt 1e98 and cal_settled lt 1e98
let found = found and step_decision lt 1e98 and step_settled lt 1e98

* transresistance from the settled step
* A step that moves the sense voltage by less than 1 mV means the DAC did not switch, and nothing is printed.
if found
  let volts_per_na = (step_settled - cal_settled) / step_na
  let found = volts_per_na gt 1e-3 / abs(step_na)
end
if found
  let transresistance_kohm = volts_per_na * 1e6
  let cal_decision_error_na = (cal_decision - cal_settled) / volts_per_na
  let cal_error_1clk_na = (cal_clock1 - cal_settled) / volts_per_na
  let cal_error_2clk_na = (cal_clock2 - cal_settled) / volts_per_na
  let cal_error_3clk_na = (cal_clock3 - cal_settled) / volts_per_na
  let cal_error_4clk_na = (cal_clock4 - cal_settled) / volts_per_na
  let cal_error_5clk_na = (cal_clock5 - cal_settled) / volts_per_na
  let step_error_na = (step_decision - step_settled) / volts_per_na
  echo "decision_error_na = $&cal_decision_error_na"
  echo "decision_error_na = $&step_error_na"
  echo "cal_error_1clk_na = $&cal_error_1clk_na"
  echo "cal_error_2clk_na = $&cal_error_2clk_na"
  echo "cal_error_3clk_na = $&cal_error_3clk_na"
  echo "cal_error_4clk_na = $&cal_error_4clk_na"
  echo "cal_error_5clk_na = $&cal_error_5clk_na"
  echo "transresistance_kohm = $&transresistance_kohm"
else
  echo "a sense reading is missing"
end
.endc
.end
