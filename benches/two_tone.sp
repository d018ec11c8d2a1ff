Skalder two_tone: whole circuit, 1 uA rms at 100 kHz and 2 uA rms at 1 MHz
.include $ROOT/cells/skalder_top.spice
.include $ROOT/benches/whole_circuit.inc
.include $ROOT/benches/tone_start.inc

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* photodiode with both tones from t = 0
* The correction over the first 20 clocks (tone_start.inc) is fitted to what the start leaves in
* the 100 kHz and 1 MHz bins of the window, so the window can start at clock 25.
bpd vbench inp i = 10u + 1.4142u*sin(2*3.14159265*100k*time) + 2.8284u*sin(2*3.14159265*1meg*time)
xstart vbench inp tone_start_two_tone
cpd inp 0 1p
irep vbench inn 10u

vrst rst_src 0 0
rrst rst_src rst_n 1k

.control
set num_threads=1
save i(voutp) i(voutn)
tran 1n 14.9u
let idiff = i(voutp) - i(voutn)
wrdata two_tone.dat idiff
rusage time
.endc
.end
