* sense_load's pass path to the pins: the drop across each pass gate while cal is low

* si_int5's output carries 10 uA of bias a side, up to 5.7 uA of signal (4 uA rms at 0 dB)
* and up to 2.52 uA of trim, so the peak is taken as 18.3 uA on one side and 1.7 uA on the other,
* and then the other way round. The pins sink into the next stage's diode, as in the
* whole-circuit benches.
.param ipeak=18.3u ilow=1.7u
.csparam ipeak=ipeak ilow=ilow supply=vdd

Vdd vdd 0 {vdd}
Vss vss 0 0
Vsig vsig 0 {vdd}

* shift bias, 5 uA as bias_gen gives it (a 40 nA unit in sense_load's diode of 125)
Ibias ibias vss 5u

* phases idle, cal low, cross low
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vcal cal 0 0
Vcalb calb 0 {vdd}
Vcross cross 0 0
Vcrossb crossb 0 {vdd}

* si_int5 output stand-in: a current source into each input, one at the peak and one low
Iinp vsig inp {ilow}
Iinn vsig inn {ipeak}

* next stage
Vmp outp outp_load 0
Vmn outn outn_load 0
XMloadp outp_load outp_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMloadn outn_load outn_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xload vdd vss inp inn outp outn cmpp cmpn cal calb cross crossb ibias p1 p1b p2 p2b sense_load

.control
set num_threads=1
* both orders: the peak on inn first, then on inp
op
let drop_peak = (v(inn) - v(outn)) * 1000
let drop_low = (v(inp) - v(outp)) * 1000
let pin = v(outn) * 1000
echo "pass_drop_mv = $&drop_peak"
echo "pass_drop_low_mv = $&drop_low"
echo "pin_mv = $&pin"
alter iinp dc = $&ipeak
alter iinn dc = $&ilow
op
let drop_peak = (v(inp) - v(outp)) * 1000
let drop_low = (v(inn) - v(outn)) * 1000
let pin = v(outp) * 1000
echo "pass_drop_mv = $&drop_peak"
echo "pass_drop_low_mv = $&drop_low"
echo "pin_mv = $&pin"
* cal high: the inputs go to the load, and what still reaches the pins through the open pass
* gates is leakage that the trim does not see
alter vcal dc = $&supply
alter vcalb dc = 0
op
let leak_p = i(vmp) * 1e9
let leak_n = i(vmn) * 1e9
echo "pass_leak_na = $&leak_p"
echo "pass_leak_na = $&leak_n"
.endc
.end
