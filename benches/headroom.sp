si_int1 headroom, knee of the copied signal with the supply swept down

.include $ROOT/benches/cell_bench.inc
.include $ROOT/benches/ladder_design.inc
.include $ROOT/benches/sizing.inc

* supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vdd vss vbn vbs vbc vbp vbpc vref vbyp bench_bias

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

* stored state at its in-ladder peaks
* The sampled-data ladder takes si_int1's state to state_peak1 of the input peak, so device 2
* swings by state_peak1 / K1 input peaks a side (9.4 uA at 4 uA rms differential).
* Side p holds the positive peak and side n the negative one, so the two branch currents
* differ by the copied signal. The pins are steered to vbyp on p2, so the peak goes onto xp/xn.
.param istored={state_peak1 / ladder_k1 * input_peak}
ipkp xp 0 {istored}
ipkn 0 xn {istored}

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
let top = @vsup[dc]
set top_s = $&top
* The sweep stops at 1.2 V, 0.3 V below the lowest knee. Near 0.94 V the ideal reference and
* input sources drive their nodes far past the rails, and at ss the solution there was only
* found through ngspice's transient operating point.
dc vsup $top_s 1.2 -0.002
let signal = i(vo2p) - i(vo2n)
let ratio = signal / signal[0]

* knee at 1 % of the copied signal
* 1 %, because above the knee the copy already drifts by about 0.1 % per 100 mV of supply.
meas dc vknee find v(vdd) when ratio=0.99 fall=1
meas dc vknee_per_mille find v(vdd) when ratio=0.999 fall=1
let headroom = (top - vknee) * 1000
let headroom_per_mille = (top - vknee_per_mille) * 1000
let signal_ua = signal[0] * 1e6
echo "copied_signal_ua = $&signal_ua"
echo "headroom_per_mille_mv = $&headroom_per_mille"
echo "headroom_mv = $&headroom"
.endc
.end
