si_int5 output compliance through sense_load's pass gates, both pins swept together
.include $ROOT/benches/cell_bench.inc
.include $ROOT/benches/ladder_design.inc

* full scale and the next stage's swing
* Full scale is the 0 dB differential output peak for 4 uA rms in (5.66 uA), and the window is
* 0.1 % of it. Each pin of the next stage swings by half the differential peak and half the
* trim range about its 10 uA bias, because the two pins move in opposite directions.
.param fullscale={4u * sqrt(2)}
.param trimrange=2.52u
.param ibias=10u
.param ihigh={ibias + fullscale / 2 + trimrange / 2}
.param ilow={ibias - fullscale / 2 - trimrange / 2}
.param istate={fullscale / (4 * ladder_k5)}
.csparam fullscale=fullscale supply=vdd

* supply, bias and phases
vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vdd vss vbn vbs vbc vbp vbpc vref vbyp bench_bias
xphases p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb held_phases on1=0 on2=1 sense=1

* stored state at full scale
* The output copies are 2 K5 of device 2, so device 2 holds fullscale / (4 K5) a side
* (5.21 uA) for a 5.66 uA differential output.
gpkp x5p 0 state 0 {istate}
gpkn 0 x5n state 0 {istate}

* state level, 1 V, held at zero by the nodeset until the cell has converged with no state
* signoff's HSPICE mode solves every sweep point from its initial guess. With the full state
* forced into the cell from the start, Newton wandered with nodes of the cell and of bias_gen
* volts outside the supply, for about 1600 iterations a point at ss, so each point fell back
* to gmin stepping.
vstate statelevel 0 1
rstate statelevel state 1k
.nodeset v(state)=0

* cell under test, its branch into fold-node levels
xint5 vdd vss x5p x5n o4p o4n o5p o5n vbn vbs vbc vbp vbpc vref vbyp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb cm cm si_int5
vo4p o4p 0 0.25
vo4n o4n 0 0.25

* held levels: device 1 at its bias, CMFB at its settled level
* Device 1's gates and cm are driven open loop, from vref and vbs. With 1 Gohm ties to vref
* (as in headroom) or the refresh level closed round Y, Newton fails at every point and each
* one needs gmin stepping or worse. Closed, cm sat 0.2 mV above vbs at tt.
eg1p xint5.g1_p 0 vref 0 1
eg1n xint5.g1_n 0 vref 0 1
ecm cm 0 vbs 0 1

* trim at full scale, every unit on outp
vcode code 0 {vdd}
venable enable 0 {vdd}
idac idac vss 5u
xdac vdd vss code code code code code code code enable idac o5p o5n trim_dac

* sense load, cal low, direct
vcal cal 0 0
vcalb calb 0 {vdd}
vcross cross 0 0
vcrossb crossb 0 {vdd}
ibiassense ibiassense vss 5u
xsense vdd vss o5p o5n outp outn cmpp cmpn cal calb cross crossb ibiassense p1 p1b p2 p2b sense_load

* pins on one swept source
vsensep outp pin 0
vsensen outn pin 0
vpin pin 0 0.7

* next stage's diode at its bias and at both ends of the swing
inom vdd dnom {ibias}
ihigh vdd dhigh {ihigh}
ilow vdd dlow {ilow}
xdnom dnom dnom 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdhigh dhigh dhigh 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdlow dlow dlow 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(pin) v(dnom) v(dhigh) v(dlow) i(vsensep) i(vsensen)

* sweep from ground to the supply
* The window is 3.6e-4 of a pin's current, finer than reltol 2e-4 resolves. At 2e-4 the output
* stopped up to 0.4 nA short of its solution, which moved the high end by 1.7 mV at ss.
* Every point takes about 80 Newton iterations from the initial guess, close to ngspice's
* default limit of 100, so the limits leave room.
option itl1=1000 itl2=1000 reltol=1e-5
dc vpin 0 $&supply 0.01
let vpins = v(pin)
let diff = i(vsensep) - i(vsensen)
let vnom = v(dnom)[0]
let vhigh = v(dhigh)[0]
let vlow = v(dlow)[0]
let last = length(vpins) - 1

* output at the next stage's nominal voltage
let k = 1
while vpins[k] < vnom
  let k = k + 1
end
let fraction = (vnom - vpins[k - 1]) / (vpins[k] - vpins[k - 1])
let ref = diff[k - 1] + (diff[k] - diff[k - 1]) * fraction
let ref_p = i(vsensep)[k - 1] + (i(vsensep)[k] - i(vsensep)[k - 1]) * fraction
let ref_n = i(vsensen)[k - 1] + (i(vsensen)[k] - i(vsensen)[k - 1]) * fraction
let dev = abs(diff - ref)
let window = 1e-3 * fullscale

* range ends, walking out from the nominal voltage
* A window that still holds at either end of the sweep reports that end (0 V or the supply).
let high = vpins[last]
let j = k
while j <= last
  if dev[j] >= window
    let high = vpins[j - 1] + (vpins[j] - vpins[j - 1]) * (window - dev[j - 1]) / (dev[j] - dev[j - 1])
    break
  end
  let j = j + 1
end
let low = vpins[0]
let j = k - 1
while j >= 0
  if dev[j] >= window
    let low = vpins[j + 1] - (vpins[j + 1] - vpins[j]) * (window - dev[j + 1]) / (dev[j] - dev[j + 1])
    break
  end
  let j = j - 1
end

* margin on the tighter side
let margin_high = high - vhigh
let margin_low = vlow - low
let margin = margin_high
if margin_low < margin_high
  let margin = margin_low
end

let output_diff_ua = ref * 1e6
let output_p_ua = ref_p * 1e6
let output_n_ua = ref_n * 1e6
let next_nominal_v = vnom
let next_low_v = vlow
let next_high_v = vhigh
let pin_low_v = low
let pin_high_v = high
let margin_high_mv = margin_high * 1000
let margin_low_mv = margin_low * 1000
let compliance_margin_mv = margin * 1000
echo "output_diff_ua = $&output_diff_ua"
echo "output_p_ua = $&output_p_ua"
echo "output_n_ua = $&output_n_ua"
echo "next_nominal_v = $&next_nominal_v"
echo "next_low_v = $&next_low_v"
echo "next_high_v = $&next_high_v"
echo "pin_low_v = $&pin_low_v"
echo "pin_high_v = $&pin_high_v"
echo "margin_low_mv = $&margin_low_mv"
echo "margin_high_mv = $&margin_high_mv"
echo "compliance_margin_mv = $&compliance_margin_mv"
.endc
.end
