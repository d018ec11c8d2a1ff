Skalder startup: supply ramp, reset release, offset trim with the input at zero
.include $ROOT/cells/skalder_top.spice

* supply ramps over 2 us, reset released at 4 us (clock 0 of the trim)
vdd vdd 0 pwl(0 0 2u {vdd})
vbench vbench 0 pwl(0 0 2u {vdd})
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclk clk_src clk 1k
iref vbench iref 10u
vrst rst_src 0 pwl(0 0 3.95u 0 3.951u {vdd})
rrst rst_src rst_n 1k

* photodiode at its mean, replica
ipd vbench inp 10u
cpd inp 0 1p
irep vbench inn 10u

* next stage
voutp outp outp_load 0
voutn outn outn_load 0
xloadp outp_load outp_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn outn_load outn_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cloadp outp 0 200f
cloadn outn 0 200f

xdut vdd 0 inp inn outp outn iref clk rst_n trim_done skalder_top

.control
set num_threads=1
save i(voutp) i(voutn) v(trim_done) v(rst_n)
tran 1n 36.2u
let idiff = (i(voutp) - i(voutn)) * 1e9

* untrimmed: clocks 90 to 99 after reset release, end of the held phase
let before = 0
let n = 0
while n < 10
  let instant = 4u + (90 + n) * 200n + 90n
  meas tran sample find idiff at=$&instant
  let before = before + sample / 10
  let n = n + 1
end
echo "offset_before_na = $&before"

* trimmed: clocks 155 to 159, outputs back on the pins
let after = 0
let n = 0
while n < 5
  let instant = 4u + (155 + n) * 200n + 90n
  meas tran sample find idiff at=$&instant
  let after = after + sample / 5
  let n = n + 1
end
echo "offset_after_na = $&after"

meas tran done_at when v(trim_done)=0.9 rise=1
let clocks = (done_at - 4u) / 200n
echo "trim_clocks = $&clocks"
.endc
.end
