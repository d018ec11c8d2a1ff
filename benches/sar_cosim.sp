SAR trim through d_cosim with bridges, trim_io and a behavioural comparator

.param offset_na=1079 sense_na=-137

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock and reset release
Vck ck_src 0 PULSE(0 {vdd} 0 1n 1n 99n 200n)
Rck ck_src clk 1k
Vrst rst_src 0 PWL(0 0 350n 0 351n {vdd})
Rrst rst_src rst_n 1k

* logic through the bridges
* d_cosim takes vector bits MSB first, so cmp (in[2]) and done (out[10]) are listed first.
* Build the verilated model first (make rtl).
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model sar d_cosim simulation="$ROOT/build/rtl/trim_sar_cosim.so"
aadc [clk rst_n cmp_d] [clk_l rst_l cmp_l] to_logic
asar [cmp_l rst_l clk_l] [done_l cross_l cal_l enable_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0] sar
adac [code_l0 code_l1 code_l2 code_l3 code_l4 code_l5 code_l6 enable_l cal_l cross_l done_l]
+ [code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 code_d6 enable_d cal_d cross_d done_d] to_analog

Xio vdd vss cmp_in cmp_d code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 code_d6 enable_d cal_d cross_d done_d
+ code0 code1 code2 code3 code4 code5 code6 enable enableb cal calb cross crossb done trim_io

* comparator stand-in
* The output level in nA is (2h - 127) x 20 plus the offset for a code h in half units. The
* crossing flips it, the sense offset and the 40 nA shift do not, and the latch trips above zero.
Blevel level_na 0 V = (2 * (u(v(code0) - {vdd/2}) + 2 * u(v(code1) - {vdd/2}) + 4 * u(v(code2) - {vdd/2})
+ + 8 * u(v(code3) - {vdd/2}) + 16 * u(v(code4) - {vdd/2}) + 32 * u(v(code5) - {vdd/2})
+ + 64 * u(v(code6) - {vdd/2})) - 127) * 20 + offset_na
Bsensed sensed_na 0 V = v(level_na) * (1 - 2 * u(v(cross) - {vdd/2})) + sense_na - 40
Bcmp cmp_src 0 V = {vdd} * u(v(enable) - {vdd/2}) * u(v(cal) - {vdd/2}) * u(v(sensed_na))
Rcmp cmp_src cmp_in 1k
Ccmp cmp_in 0 20f

* next-stage loads
Cc0 code0 0 20f
Cc1 code1 0 20f
Cc2 code2 0 20f
Cc3 code3 0 20f
Cc4 code4 0 20f
Cc5 code5 0 20f
Cc6 code6 0 20f
Cen enable 0 50f
Cenb enableb 0 50f
Ccal cal 0 50f
Ccalb calb 0 50f
Ccross cross 0 50f
Ccrossb crossb 0 50f
Cdone done 0 100f

.control
set num_threads=1
save v(vdd) v(level_na) v(done) v(cal) v(enable) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(cross)
tran 1n 23.6u

* hand-back and final code
let half = vecmax(v(vdd)) / 2
meas tran t_done when v(done)=$&half rise=1
meas tran t_cal when v(cal)=$&half rise=1
meas tran t_cross when v(cross)=$&half rise=1

* final state, 300 ns after trim_done
let read_at = t_done + 300n
meas tran b0 find v(code0) at=$&read_at
meas tran b1 find v(code1) at=$&read_at
meas tran b2 find v(code2) at=$&read_at
meas tran b3 find v(code3) at=$&read_at
meas tran b4 find v(code4) at=$&read_at
meas tran b5 find v(code5) at=$&read_at
meas tran b6 find v(code6) at=$&read_at
meas tran residual_na find v(level_na) at=$&read_at
meas tran en_end find v(enable) at=$&read_at
meas tran cal_end find v(cal) at=$&read_at

* clocks counted from the first rising edge after reset release (400 ns)
let done_clock = floor((t_done - 400e-9) / 200e-9) + 1
let cal_clock = floor((t_cal - 400e-9) / 200e-9) + 1
let cross_clock = floor((t_cross - 400e-9) / 200e-9) + 1
let final_code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half) + 16 * (b4 gt half) + 32 * (b5 gt half) + 64 * (b6 gt half)
echo "done_clock = $&done_clock"
echo "cal_clock = $&cal_clock"
echo "cross_clock = $&cross_clock"
echo "final_code = $&final_code"
echo "residual_na = $&residual_na"
echo "enable_end_v = $&en_end"
echo "cal_end_v = $&cal_end"
.endc
.end
