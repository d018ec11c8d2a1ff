Skalder tone_100k: whole circuit, SAR in reset, 4 uA rms at 100 kHz
.include $ROOT/cells/skalder_top.spice
.include $ROOT/benches/whole_circuit.inc

* photodiode, 10 uA mean with 1 pF, soft start over 5 us
bpd vbench inp i = 10u + 5.6569u*sin(2*3.14159265*100k*time)*min(1, time/5u)
cpd inp 0 1p
irep vbench inn 10u

* SAR held in reset
vrst rst_src 0 0
rrst rst_src rst_n 1k

.control
set num_threads=1
save v(vdd) i(vdd) i(voutp) i(voutn)
tran 1n 25.4u
let idiff = i(voutp) - i(voutn)
wrdata tone_100k.dat idiff
meas tran idd avg i(vdd) from=15u to=25u
meas tran vsupply avg v(vdd) from=15u to=25u
let power = -idd * vsupply * 1e3
echo "power_mw = $&power"
rusage time
.endc
.end
