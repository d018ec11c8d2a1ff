* Skalder whole-circuit bench: clock, reference and next stage around skalder_top
* Each deck sets its own supplies (vdd, vbench), reset and input.

* 5 MHz clock through 1 kohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclk clk_src clk 1k

* 10 uA reference into bias_gen
* The reference stops pushing with less than 100 mV across it, as a real source would.
biref vbench iref i = 10u * min(1, max(0, v(vbench, iref) / 0.1))

* next stage: a diode-connected current input a pin, with its wiring
voutp outp outp_load 0
voutn outn outn_load 0
xloadp outp_load outp_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn outn_load outn_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cloadp outp 0 200f
cloadn outn 0 200f

xdut vdd 0 inp inn outp outn iref clk rst_n trim_done skalder_top
