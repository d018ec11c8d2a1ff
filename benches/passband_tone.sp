Skalder passband point: whole circuit, SAR in reset, one tone with its start correction
.include $ROOT/cells/skalder_top.spice
.include $ROOT/benches/whole_circuit.inc

* benches/passband.py adds the tone (ftone, amp) and its tone_start_point subcircuit

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* photodiode, 10 uA mean with 1 pF, tone from t = 0
bpd vbench inp i = 10u + {amp}*sin(2*3.14159265*{ftone}*time)
xstart vbench inp tone_start_point
cpd inp 0 1p
irep vbench inn 10u

* SAR held in reset
vrst rst_src 0 0
rrst rst_src rst_n 1k
