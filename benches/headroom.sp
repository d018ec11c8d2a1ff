si_int1 headroom, supply swept down with the input at peak

* supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd iref 10u
xbias vdd vss iref vbn vbs vbc vbp vbpc vref vbyp idac isense bias_gen
vdac idac 0 0.6
vsense isense 0 0.6

* phases held in p2, device 2 sampling, levels follow the supply
vp1 p1 0 0
vp1e p1e 0 0
vp2b p2b 0 0
vp2eb p2eb 0 0
rp1b vdd p1b 100
rp1eb vdd p1eb 100
rp2 vdd p2 100
rp2e vdd p2e 100
rpse vdd pse 100
vpseb pseb 0 0

* photodiode and replica on the input pins
iinp vdd inp 10u
cpd inp 0 1p
iinn vdd inn 10u

* 5.66 uA differential peak on the fold nodes
* The pins are steered to vbyp on p2, so the peak goes straight to xp/xn to reach device 2.
ipkp xp 0 2.83u
ipkn 0 xn 2.83u

* cell under test, its branch into fold-node levels
xint1 vdd vss inp inn xp xn o2p o2n vbn vbs vbc vbp vbpc vref vbyp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb cm cm si_int1
vo2p o2p 0 0.25
vo2n o2n 0 0.25

* held levels: device 1 at its bias, CMFB at its settled level
* The 1 Gohm ties only replace the charge the storage caps would hold. The refresh
* leaves cm at vbs plus the mean of Y less vref, and a source holds it there.
rg1p xint1.g1_p vref 1e9
rg1n xint1.g1_n vref 1e9
bcm cm 0 v = v(vbs) + (v(xint1.y_p) + v(xint1.y_n)) / 2 - v(vref)

.control
set num_threads=1
op
let inom = i(vo2p)
let vnom = v(vdd)
set inom_s = $&inom
set vnom_s = $&vnom
dc vsup $vnom_s 0.9 -0.002
* Tolerance is 0.1 % of the whole copy, K1 (J1 + peak) = 8.47 uA, since the branch
* sink takes the bias and leaves only the signal at the terminal.
let err = abs(i(vo2p) - $inom_s) / 8.47e-6
meas dc vlow find v(vdd) when err=1e-3 rise=1
let headroom = ($vnom_s - vlow) * 1000
let copied = $inom_s * 1e6
echo "copied_ua = $&copied"
meas dc i170 find i(vo2p) at=1.7
meas dc i160 find i(vo2p) at=1.6
meas dc i150 find i(vo2p) at=1.5
meas dc i140 find i(vo2p) at=1.4
meas dc i130 find i(vo2p) at=1.3
echo "headroom_mv = $&headroom"
.endc
.end
