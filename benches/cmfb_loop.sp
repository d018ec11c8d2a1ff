si_int1 common-mode loop gain, sampling phase held

* supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd iref 10u
xbias vdd vss iref vbn vbc vbp vbpc vref vbyp idac isense bias_gen
vdac idac 0 0.6
vsense isense 0 0.6

* phases held in p1, the input phase of si_int1
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2e p2e 0 0
vp2eb p2eb 0 {vdd}

* photodiode and replica means, and the neighbour branch bias on xp/xn
iinp vdd xp 10u
cpd xp 0 1p
iinn vdd xn 10u

* cell under test, loaded by si_int2 as in the settle bench
xint1 vdd vss xp xn o2p o2n vbn vbc vbp vbpc vref vbyp p1 p1b p1e p1eb p2 p2b p2e p2eb cmo cmi si_int1
xint2 vdd vss o2p o2n o1p o1n o3p o3n vbn vbc vbp vbpc vref vbyp p2 p2b p2e p2eb p1 p1b p1e p1eb cm2 cm2 si_int2
vo1p o1p 0 0.25
vo1n o1n 0 0.25
vo3p o3p 0 0.25
vo3n o3n 0 0.25

* DC levels for nodes that only capacitors hold in this phase
* The 1 Gohm ties set the operating point and act only below a few hundred Hz.
vcmdc cmdc 0 0.659
rcmdc cmi cmdc 1e9
rcm2 cm2 cmdc 1e9
vgdc gdc 0 0.666
rg2p xint1.g2_p gdc 1e9
rg2n xint1.g2_n gdc 1e9
rg12p xint2.g1_p gdc 1e9
rg12n xint2.g1_n gdc 1e9

* Middlebrook double injection between cmfb_out and cmfb_in
vinj cmi cmo dc 0 ac 1
iinj 0 cmi dc 0 ac 0

.control
set num_threads=1
op
print v(cmi) v(cmo) v(xp) v(xint1.y_p) v(xint1.g2_p)
ac dec 40 10k 1g
let tv = -v(cmo)/v(cmi)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10k 1g
let ti = i(vinj)/(1 - i(vinj))
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(tloop)
let ph = 180/pi*cph(tloop)
meas ac dc_gain_db find mag at=10k
meas ac peak_db max mag
meas ac f_unity when mag=0 fall=1
meas ac ph_unity find ph when mag=0 fall=1
let pm = 180 + ph_unity
echo "phase_margin_deg = $&pm"
.endc
.end
