Skalder tone_100k: whole circuit, SAR in reset, 4 uA rms at 100 kHz
.include $ROOT/cells/skalder_top.spice
.include $ROOT/benches/whole_circuit.inc
.include $ROOT/benches/tone_start.inc

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* photodiode, 10 uA mean with 1 pF, tone from t = 0
* A correction over the first 30 clocks (tone_start.inc) leaves the ladder in the tone's steady
* state, so the one-period window can start at clock 40 instead of after a long lead-in.
bpd vbench inp i = 10u + 5.6569u*sin(2*3.14159265*100k*time)
xstart vbench inp tone_start_100k
cpd inp 0 1p
irep vbench inn 10u

* SAR held in reset
vrst rst_src 0 0
rrst rst_src rst_n 1k

.control
set num_threads=1
save v(vdd) i(vdd) i(voutp) i(voutn)
* one 'time:' line a time point in the log, for tools/main_job.py
trace time
* The print step (1 ns) is also the maximum step. Longer ones moved THD at ss by 4 to 10 dB
* (Simulation speed, Maximum step).
tran 1n 18u
let idiff = i(voutp) - i(voutn)
wrdata tone_100k.dat idiff
meas tran idd avg i(vdd) from=8u to=18u
meas tran vsupply avg v(vdd) from=8u to=18u
let power = -idd * vsupply * 1e3
echo "power_mw = $&power"
rusage time
.endc
.end
