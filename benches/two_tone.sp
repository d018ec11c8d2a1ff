Skalder two_tone: whole circuit, 1 uA rms at 100 kHz and 2 uA rms at 1 MHz
.include $ROOT/cells/skalder_top.spice
.include $ROOT/benches/whole_circuit.inc

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* photodiode with both tones, window after 10 us of settling
bpd vbench inp i = 10u + (1.4142u*sin(2*3.14159265*100k*time) + 2.8284u*sin(2*3.14159265*1meg*time))*min(1, time/2u)
cpd inp 0 1p
irep vbench inn 10u

vrst rst_src 0 0
rrst rst_src rst_n 1k

.control
set num_threads=1
save i(voutp) i(voutn)
tran 1n 19.9u
let idiff = i(voutp) - i(voutn)
wrdata two_tone.dat idiff
rusage time
.endc
.end
