* trim_dac steps at codes 63, 64, 0, 127 and 1 in half units, then disabled
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias ibias vss 5u

* code sequence, 1 us a code: 63, 64, 0, 127, 1, then 1 with enable low
Vc0 c0src 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd})
Vc1 c1src 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
Vc2 c2src 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
Vc3 c3src 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
Vc4 c4src 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
Vc5 c5src 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
Vc6 c6src 0 PWL(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
Ven ensrc 0 PWL(0 {vdd} 5u {vdd} 5.001u 0)
Rc0 c0src code0 100
Rc1 c1src code1 100
Rc2 c2src code2 100
Rc3 c3src code3 100
Rc4 c4src code4 100
Rc5 c5src code5 100
Rc6 c6src code6 100
Ren ensrc enable 100

* outputs held mid-range, as at si_int5's output node
Voutp outp 0 0.7
Voutn outn 0 0.7

Xdac vdd vss code0 code1 code2 code3 code4 code5 code6 enable ibias outp outn trim_dac

.control
set num_threads=1
save i(voutp) i(voutn) i(vdd)
tran 1n 6u
let diff = i(voutp) - i(voutn)
meas tran i63 avg diff from=0.8u to=1u
meas tran i64 avg diff from=1.8u to=2u
meas tran i0 avg diff from=2.8u to=3u
meas tran i127 avg diff from=3.8u to=4u
meas tran i1 avg diff from=4.8u to=5u
meas tran ioffp avg i(voutp) from=5.8u to=6u
meas tran ioffn avg i(voutn) from=5.8u to=6u
meas tran idd avg i(vdd) from=3.8u to=4u

* steps against the mean step, the main carry first, then the half unit
let dac_step_na = 1e9 * (i127 - i0) / 127
let carry_error = 1e9 * (i64 - i63) - dac_step_na
let half_error = 1e9 * (i1 - i0) - dac_step_na
let dac_zero_error_na = 1e9 * (i127 + i0) / 2
let disabled_leak_na = 1e9 * (abs(ioffp) + abs(ioffn))
let vdd_current_ua = -1e6 * idd
echo "dac_step_na = $&dac_step_na"
echo "dac_step_error_na = $&carry_error"
echo "dac_step_error_na = $&half_error"
echo "dac_zero_error_na = $&dac_zero_error_na"
echo "disabled_leak_na = $&disabled_leak_na"
echo "vdd_current_ua = $&vdd_current_ua"
.endc
.end
