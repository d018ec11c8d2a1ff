si_int1 noise, a sampled kT/C estimate from .noise with each sampling phase held

.include $ROOT/benches/cell_bench.inc

* supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vdd vss vbn vbs vbc vbp vbpc vref vbyp bench_bias

* held phases, on1 and on2 close the p1 and p2 switches
.param on1=1 on2=0
xphases p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb held_phases on1={on1} on2={on2}

* photodiode and replica on the input pins
iinp vdd inp 10u
cpd inp 0 1p
iinn vdd inn 10u

* cell under test, its branch into fold-node levels
xint1 vdd vss inp inn xp xn o2p o2n vbn vbs vbc vbp vbpc vref vbyp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb cm cm si_int1
vo2p o2p 0 0.25
vo2n o2n 0 0.25

* DC ties for nodes that only capacitors hold
* The 1 Gohm ties set the operating point and act only below a few hundred Hz.
* cm is tied to the level that the refresh settles to.
bcmset cmset 0 v = v(vbs) + (v(xint1.y_p) + v(xint1.y_n)) / 2 - v(vref)
rcm cm cmset 1e9 noisy=0
rg1p xint1.g1_p vref 1e9 noisy=0
rg1n xint1.g1_n vref 1e9 noisy=0
rg2p xint1.g2_p vref 1e9 noisy=0
rg2n xint1.g2_n vref 1e9 noisy=0
rtpp xint1.xcmfb.tp_p vref 1e9 noisy=0
rtpn xint1.xcmfb.tp_n vref 1e9 noisy=0
rbtp xint1.xcmfb.bt_p vbs 1e9 noisy=0
rbtn xint1.xcmfb.bt_n vbs 1e9 noisy=0

* test input on one side, as the photodiode drives it
iin xp 0 dc 0 ac 1

* KLU breaks .noise, so the sparse solver is named.
.option sparse

.control
set num_threads=1

* Noise on the sampling gates is integrated from half the clock up, and what a gate holds
* when its switch opens is that whole variance. Slower noise is left out because the copier
* stores and reproduces with one device, and a fold-node source present on both phases is
* differenced, so it cancels. This also keeps the flicker noise, which .noise counts in
* full, out of the estimate. The held device and the termination copy are in the loop.

* p1 held, device 1 sampling
op
ac lin 1 1k 1k
let gain = mag(v(xint1.g1_p) - v(xint1.g1_n))
set gain_p1 = $&gain
noise v(xint1.g1_p, xint1.g1_n) iin dec 20 2.5meg 10g
set gate_p1 = $&onoise_total

* p2 held, device 2 sampling
alterparam on1=0
alterparam on2=1
reset
op
ac lin 1 1k 1k
let gain = mag(v(xint1.g2_p) - v(xint1.g2_n))
set gain_p2 = $&gain
noise v(xint1.g2_p, xint1.g2_n) iin dec 20 2.5meg 10g
set gate_p2 = $&onoise_total

* referred to the input
* The low-frequency gain from the input to the gates is 1/gm of the stored current, so a
* gate sample over it is a differential input sample. Both samplings land in the state once
* a clock, and white samples at 5 MHz put 2 x 280 kHz / 5 MHz of their power in the band.
let sample_p1 = $gate_p1 / $gain_p1
let sample_p2 = $gate_p2 / $gain_p2
let clock_noise = sqrt(sample_p1^2 + sample_p2^2)
let band_noise = clock_noise * sqrt(2 * 280e3 / 5e6)
let full_scale = 4e-6
let dynamic_range = 20 * log10(full_scale / band_noise)

let gate_p1_uv = $gate_p1 * 1e6
let gate_p2_uv = $gate_p2 * 1e6
let gain_p1_kohm = $gain_p1 / 1e3
let gain_p2_kohm = $gain_p2 / 1e3
let sample_p1_na = sample_p1 * 1e9
let sample_p2_na = sample_p2 * 1e9
let band_noise_na = band_noise * 1e9
echo "sampled kT/C estimate from .noise, not a transient noise run"
echo "gate_noise_p1_uv = $&gate_p1_uv"
echo "gate_noise_p2_uv = $&gate_p2_uv"
echo "gate_gain_p1_kohm = $&gain_p1_kohm"
echo "gate_gain_p2_kohm = $&gain_p2_kohm"
echo "input_noise_p1_na = $&sample_p1_na"
echo "input_noise_p2_na = $&sample_p2_na"
echo "input_noise_band_na = $&band_noise_na"
echo "dynamic_range_db = $&dynamic_range"
.endc
.end
