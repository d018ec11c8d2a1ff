Clock generator: nonoverlap gap, early lead and supply current

Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ck_src 0 PULSE(0 {vdd} 0 1n 1n 99n 200n)
Rck ck_src clk 1k

Xclk vdd vss clk clkd p1 p1b p2 p2b p1e p1eb p2e p2eb pse pseb clock_gen

* next-stage loads
C1 p1 0 600f
C2 p1b 0 600f
C3 p2 0 600f
C4 p2b 0 600f
C5 p1e 0 300f
C6 p1eb 0 300f
C7 p2e 0 300f
C8 p2eb 0 300f
C9 clkd 0 50f
C10 pse 0 100f
C11 pseb 0 100f

.control
set num_threads=1
save v(vdd) v(p1) v(p2) v(p1e) v(p2e) v(p1b) i(Vdd)
tran 0.02n 800n

* edge times, third period
let half = vecmax(v(vdd)) / 2
meas tran t_p2fall when v(p2)=$&half fall=1 td=350n
meas tran t_p1rise when v(p1)=$&half rise=1 td=350n
meas tran t_p1fall when v(p1)=$&half fall=1 td=350n
meas tran t_p2rise when v(p2)=$&half rise=1 td=350n
meas tran t_p1efall when v(p1e)=$&half fall=1 td=350n
meas tran t_p2efall when v(p2e)=$&half fall=1 td=350n

* edge rates
let lo = 0.1 * vecmax(v(vdd))
let hi = 0.9 * vecmax(v(vdd))
meas tran p1_rise trig v(p1) val=$&lo td=350n rise=1 targ v(p1) val=$&hi td=350n rise=1
meas tran p1_fall trig v(p1) val=$&hi td=350n fall=1 targ v(p1) val=$&lo td=350n fall=1
meas tran p1b_rise trig v(p1b) val=$&lo td=350n rise=1 targ v(p1b) val=$&hi td=350n rise=1
meas tran p1e_fall trig v(p1e) val=$&hi td=350n fall=1 targ v(p1e) val=$&lo td=350n fall=1

* supply current, two periods
meas tran i_avg avg i(Vdd) from=400n to=800n

* figures
let gap1 = (t_p1rise - t_p2fall) * 1e9
let gap2 = (t_p2rise - t_p1fall) * 1e9
let gap_ns = min(gap1, gap2)
let lead1 = (t_p1fall - t_p1efall) * 1e9
let lead2 = (t_p2fall - t_p2efall) * 1e9
let early_ns = min(lead1, lead2)
let early_max_ns = max(lead1, lead2)
let idd_ua = -i_avg * 1e6
echo "gap_ns = $&gap_ns"
echo "early_ns = $&early_ns"
echo "early_max_ns = $&early_max_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
