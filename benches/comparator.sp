* comparator trip point: sense_load and strongarm on a slow differential current ramp

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsig vsig 0 {vdd}

* bias_gen leg
Ibias ibias vss 5u

* phases, 200 ns period
* p1eb rises 2 ns before p1 falls, so the decision is taken at the end of the valid phase.
Vp1 p1src 0 PWL(0 0 2n 0 3n {vdd} 96n {vdd} 97n 0 200n 0) r=0
Vp1b p1bsrc 0 PWL(0 {vdd} 2n {vdd} 3n 0 96n 0 97n {vdd} 200n {vdd}) r=0
Vp2 p2src 0 PWL(0 0 101n 0 102n {vdd} 196n {vdd} 197n 0 200n 0) r=0
Vp2b p2bsrc 0 PWL(0 {vdd} 101n {vdd} 102n 0 196n 0 197n {vdd} 200n {vdd}) r=0
Vp1eb p1ebsrc 0 PWL(0 {vdd} 2n {vdd} 3n 0 94n 0 95n {vdd} 200n {vdd}) r=0
Rp1 p1src p1 100
Rp1b p1bsrc p1b 100
Rp2 p2src p2 100
Rp2b p2bsrc p2b 100
Rp1eb p1ebsrc p1eb 100

* cal held high
Vcal calsrc 0 {vdd}
Vcalb calbsrc 0 0
Rcal calsrc cal 100
Rcalb calbsrc calb 100

* si_int5 output stand-in, 10 uA a side through a PMOS cascode
* The ramp runs from -200 nA to +200 nA differential over 200 clocks after one idle clock, 2 nA a clock.
Iinp vsig srcp PWL(0 9.9u 200n 9.9u 40.2u 10.1u)
Iinn vsig srcn PWL(0 10.1u 200n 10.1u 40.2u 9.9u)
Vcas vcas 0 0
XMcasp inp vcas srcp srcp sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcasn inn vcas srcn srcn sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cnodep inp 0 100f
Cnoden inn 0 100f

* pins while cal is low
Voutp outp 0 0.7
Voutn outn 0 0.7

* circuit under test
Xload vdd vss inp inn outp outn cmpp cmpn cal calb ibias p1 p1b p2 p2b sense_load
Xcmp vdd vss cmpp cmpn p1eb cmp cmpb strongarm

* SAR input load
Ccmp cmp 0 5f
Ccmpb cmpb 0 5f

.control
set num_threads=1
save v(cmp) v(cmpp) v(cmpn) i(vdd)
tran 0.5n 40.4u
meas tran ttrip when v(cmp)=0.9 rise=1 td=150n
meas tran idd_ua avg i(vdd) from=20u to=20.2u
* The trip lies between this decision and the previous one, 2 nA lower.
let trip_na = -200 + 400 * (ttrip - 200n) / 40u - 1
let offset_na = trip_na - 40
let vdd_current_ua = -idd_ua * 1e6
let cmp_diff_mv = 1000 * (v(cmpp)[length(v(cmpp)) - 1] - v(cmpn)[length(v(cmpn)) - 1])
echo "offset_na = $&offset_na"
echo "trip_na = $&trip_na"
echo "vdd_current_ua = $&vdd_current_ua"
echo "cmp_diff_end_mv = $&cmp_diff_mv"
.endc
.end
