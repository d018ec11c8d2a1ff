si_int1 common-mode loop gain, each phase state held

.include $ROOT/benches/cell_bench.inc

* supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vdd vss vbn vbs vbc vbp vbpc vref vbyp bench_bias

* held phases, on1 and on2 close the p1 and p2 switches
.param on1=1 on2=0
xphases p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb held_phases on1={on1} on2={on2} sense={max(on1, on2)}

* photodiode and replica on the input pins
iinp vdd inp 10u
cpd inp 0 1p
iinn vdd inn 10u

* cell under test, loaded by si_int2 as in the settle bench
xint1 vdd vss inp inn xp xn o2p o2n vbn vbs vbc vbp vbpc vref vbyp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb cmo cmi si_int1
xint2 vdd vss o2p o2n o1p o1n o3p o3n vbn vbs vbc vbp vbpc vref vbyp
+ p2 p2b p2e p2eb p1 p1b p1e p1eb pse pseb cm2 cm2 si_int2
vo1p o1p 0 0.25
vo1n o1n 0 0.25
vo3p o3p 0 0.25
vo3n o3n 0 0.25

* DC ties for nodes that only capacitors hold
* Every such node of any state is tied, 1 Gohm to its bias line, so the operating
* point is set and the ties act only below a few hundred Hz.
rcm1 cmi vbs 1e9
rcm2 cm2 vbs 1e9
rg11p xint1.g1_p vref 1e9
rg11n xint1.g1_n vref 1e9
rg12p xint1.g2_p vref 1e9
rg12n xint1.g2_n vref 1e9
rys1p xint1.xcmfb.ysp vref 1e9
rys1n xint1.xcmfb.ysn vref 1e9
rtp1p xint1.xcmfb.tp_p vref 1e9
rtp1n xint1.xcmfb.tp_n vref 1e9
rbt1p xint1.xcmfb.bt_p vbs 1e9
rbt1n xint1.xcmfb.bt_n vbs 1e9
rg21p xint2.g1_p vref 1e9
rg21n xint2.g1_n vref 1e9
rg22p xint2.g2_p vref 1e9
rg22n xint2.g2_n vref 1e9
rys2p xint2.xcmfb.ysp vref 1e9
rys2n xint2.xcmfb.ysn vref 1e9
rtp2p xint2.xcmfb.tp_p vref 1e9
rtp2n xint2.xcmfb.tp_n vref 1e9
rbt2p xint2.xcmfb.bt_p vbs 1e9
rbt2n xint2.xcmfb.bt_n vbs 1e9

* Middlebrook double injection between cmfb_out and cmfb_in
vinj cmi cmo dc 0 ac 1
iinj 0 cmi dc 0 ac 0

.control
set num_threads=1
set margin_found = 1

* p1 held, device 1 on Y
op
print v(cmi) v(xp) v(xint1.y_p) v(xint1.g1_p) v(xint1.g2_p)
ac dec 40 10k 1g
let tv = -v(cmo)/v(cmi)
set vplot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10k 1g
let ti = i(vinj)/(1 - i(vinj))
let tloop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let mag = db(tloop)
let ph = 180/pi*cph(tloop)
meas ac dc_p1_db find mag at=10k
meas ac peak_p1_db max mag
let last_db = mag[length(mag)-1]
if peak_p1_db > 0 & last_db < 0
  meas ac fu_p1 when mag=0 fall=last
  meas ac ph_p1 find ph when mag=0 fall=last
  let pm_p1 = 180 + ph_p1
  set pm_p1 = $&pm_p1
  echo "f_unity_p1_hz = $&fu_p1"
  echo "phase_margin_p1_deg = $pm_p1"
else
  echo "no unity-gain crossing with p1 held"
  set margin_found = 0
end

* p2 held, device 2 on Y
alterparam on1=0
alterparam on2=1
reset
op
print v(cmi) v(xp) v(xint1.y_p) v(xint1.g1_p) v(xint1.g2_p)
ac dec 40 10k 1g
let tv = -v(cmo)/v(cmi)
set vplot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10k 1g
let ti = i(vinj)/(1 - i(vinj))
let tloop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let mag = db(tloop)
let ph = 180/pi*cph(tloop)
meas ac dc_p2_db find mag at=10k
meas ac peak_p2_db max mag
let last_db = mag[length(mag)-1]
if peak_p2_db > 0 & last_db < 0
  meas ac fu_p2 when mag=0 fall=last
  meas ac ph_p2 find ph when mag=0 fall=last
  let pm_p2 = 180 + ph_p2
  set pm_p2 = $&pm_p2
  echo "f_unity_p2_hz = $&fu_p2"
  echo "phase_margin_p2_deg = $pm_p2"
else
  echo "no unity-gain crossing with p2 held"
  set margin_found = 0
end

* gap, both pass switches open and pse low
* The sense path is open, so the loop is broken and what is left couples through
* switch overlap alone. A gain below 0 dB at every frequency sets no margin here.
alterparam on2=0
reset
op
ac dec 40 10k 1g
let tv = -v(cmo)/v(cmi)
set vplot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10k 1g
let ti = i(vinj)/(1 - i(vinj))
let tloop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let mag = db(tloop)
let ph = 180/pi*cph(tloop)
meas ac peak_gap_db max mag
let last_db = mag[length(mag)-1]
set pm_gap = 360
if peak_gap_db > 0
  if last_db < 0
    meas ac fu_gap when mag=0 fall=last
    meas ac ph_gap find ph when mag=0 fall=last
    let pm_gap = 180 + ph_gap
    set pm_gap = $&pm_gap
    echo "f_unity_gap_hz = $&fu_gap"
    echo "phase_margin_gap_deg = $pm_gap"
  else
    echo "loop gain above 0 dB at 1 GHz in the gap"
    set margin_found = 0
  end
end

* one margin a state, all left out when a sampling state has no crossing, so the row fails
if $margin_found = 1
  echo "phase_margin_deg = $pm_p1"
  echo "phase_margin_deg = $pm_p2"
  if peak_gap_db > 0
    echo "phase_margin_deg = $pm_gap"
  end
end
.endc
.end
