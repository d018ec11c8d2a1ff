* comparator trip point: sense_load and strongarm on a slow differential current ramp, direct and crossed

* ramp
* The differential current rises from -range_na to +range_na with the inputs direct, cross is then
* asserted, and it falls back with the inputs crossed. The comparator sees the same rising input in both
* passes, so its own offset and lag drop out of the mean of the two trip points.
.param range_na=1000 step_na=10
.param clocks={2 * range_na / step_na}
.param ramp_start=1u
.param ramp_top={ramp_start + clocks * 200n}
.param cross_at={ramp_top + 150n}
.param ramp_back={ramp_top + 1u}
.param ramp_end={ramp_back + clocks * 200n}
.param stop_time={ramp_end + 200n}
.param low={10u - range_na * 0.5n} high={10u + range_na * 0.5n}
.csparam range_na=range_na step_na=step_na clocks=clocks ramp_start=ramp_start ramp_top=ramp_top
.csparam cross_at=cross_at ramp_back=ramp_back ramp_end=ramp_end stop_time=stop_time

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsig vsig 0 {vdd}

* bias_gen leg
Ibias ibias vss 5u

* phases, 200 ns period
.include $ROOT/benches/cell_bench.inc
xphases p1 p1b p2 p2b p1eb strobe_phases

* cal held high, cross between the passes
Vcal calsrc 0 {vdd}
Vcalb calbsrc 0 0
Vcross crosssrc 0 PWL(0 0 {cross_at} 0 {cross_at + 1n} {vdd})
Vcrossb crossbsrc 0 PWL(0 {vdd} {cross_at} {vdd} {cross_at + 1n} 0)
Rcal calsrc cal 100
Rcalb calbsrc calb 100
Rcross crosssrc cross 100
Rcrossb crossbsrc crossb 100

* si_int5 output stand-in, 10 uA a side through a PMOS cascode
Iinp vsig srcp PWL(0 {low} {ramp_start} {low} {ramp_top} {high} {ramp_back} {high} {ramp_end} {low})
Iinn vsig srcn PWL(0 {high} {ramp_start} {high} {ramp_top} {low} {ramp_back} {low} {ramp_end} {high})
Vcas vcas 0 0
XMcasp inp vcas srcp srcp sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcasn inn vcas srcn srcn sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cnodep inp 0 100f
Cnoden inn 0 100f

* pins while cal is low
Voutp outp 0 0.7
Voutn outn 0 0.7

* circuit under test
Xload vdd vss inp inn outp outn cmpp cmpn cal calb cross crossb ibias p1 p1b p2 p2b sense_load
Xcmp vdd vss cmpp cmpn p1eb cmp cmpb strongarm

* SAR input load
Ccmp cmp 0 5f
Ccmpb cmpb 0 5f

.control
set num_threads=1
save v(cmp) v(cmpp) v(cmpn) i(vdd)
tran 1n $&stop_time

* output low after the first decision of each pass
let first_direct = ramp_start + 150n
let first_crossed = ramp_back + 150n
meas tran cmp_first_direct find v(cmp) at=$&first_direct
meas tran cmp_first_crossed find v(cmp) at=$&first_crossed

* first rise inside each pass
meas tran trise_direct when v(cmp)=0.9 rise=1 from=$&first_direct to=$&ramp_top
meas tran trise_crossed when v(cmp)=0.9 rise=1 from=$&first_crossed to=$&ramp_end

* Decisions are taken 94.5 ns into each clock, and the trip lies half a step below the first high one.
let decision_direct = floor((trise_direct - ramp_start) / 200n)
let decision_crossed = floor((trise_crossed - ramp_back) / 200n)
let trip_direct_na = -range_na + step_na * (decision_direct + 0.4725) - step_na / 2
let trip_crossed_na = range_na - step_na * (decision_crossed + 0.4725) + step_na / 2

* The intended shift is +40 nA direct and -40 nA crossed.
let offset_na = ((trip_direct_na - 40) + (trip_crossed_na + 40)) / 2
let sense_offset_na = ((trip_direct_na - 40) - (trip_crossed_na + 40)) / 2

* crossing settling, against the same load currents at the start of the direct pass
let vdiff = v(cmpp) - v(cmpn)
meas tran vdiff_start find vdiff at=$&ramp_start
meas tran vdiff_top find vdiff at=$&ramp_top
let settled_at = cross_at + 800n
meas tran vdiff_crossed find vdiff at=$&settled_at
let cross_settle_na = 2 * range_na * (vdiff_crossed - vdiff_start) / (vdiff_top - vdiff_start)

meas tran idd_ua avg i(vdd) from=$&ramp_start to=$&ramp_top
let vdd_current_ua = -idd_ua * 1e6

if cmp_first_direct < 0.9 & cmp_first_crossed < 0.9
  echo "offset_na = $&offset_na"
  echo "trip_direct_na = $&trip_direct_na"
  echo "trip_crossed_na = $&trip_crossed_na"
  echo "sense_offset_na = $&sense_offset_na"
else
  echo "no trip inside the ramp: output high at the first decision"
end
echo "cross_settle_na = $&cross_settle_na"
echo "vdd_current_ua = $&vdd_current_ua"
.endc
.end
