Skalder model parameters: each integrator cell alone, a one-clock input pulse
* model/model_params.py puts the corner's header, the netlist and the control lines around this
* body, and runs it three times: small pulse, large pulse, and small pulse at a fifth of the clock.

.param tclk = 200n
.param amp_scale = 0

* The pulse amplitudes (small, and large1 to large5, each cell's design storage bias) are
* written by model/model_params.py from its own constants and the sizing table, which its
* derivation divides by.

vsup vdd 0 {vdd}
vgnd vss 0 0

* DC levels for nodes that only capacitors hold
* The 1 Gohm ties act only below a few hundred Hz. They put each common-mode node at the sink
* reference and the storage gate whose switch is open at the operating point on Y, as in the
* branch benches. clock_gen starts in p2, so that is device 1 in the odd cells and device 2 in
* the even ones.

* bias, as in the cell benches
iref vdd iref 10u
xbias vdd vss iref vbn vbs vbc vbp vbpc vref vbyp idac isense bias_gen
vdac idac 0 0.6
vsense isense 0 0.6

* clock_gen's own phases, so each storage switch injects its charge as in the ladder
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 1k
xclock vdd vss clk clkd p1 p1b p2 p2b p1e p1eb p2e p2eb pse pseb clock_gen

* one-clock differential pulse, steered like a neighbour's branch
* It is set and cleared in the middle of the other phase, while bypassed, so one input phase
* alone stores it.
.subckt injector top fold_p fold_n steer bypass vbyp vss amp=1u t_on=0 t_off=1
isigp top sp pwl(0 0 {t_on} 0 {t_on + 1n} {amp/2} {t_off} {amp/2} {t_off + 1n} 0)
isign top sn pwl(0 0 {t_on} 0 {t_on + 1n} {-amp/2} {t_off} {-amp/2} {t_off + 1n} 0)
xstp sp steer fold_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbyp sp bypass vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xstn sn steer fold_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbyn sn bypass vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
.ends

* si_int1, input on p1 through its own pin steering
* Each pin carries the 10 uA mean, the photodiode's 1 pF on inp as in the whole circuit.
ipin1p vdd in1p pwl(0 10u {2.75*tclk} 10u {2.75*tclk + 1n} {10u + amp_scale*large1/2 + (1 - amp_scale)*small/2}
+ {3.75*tclk} {10u + amp_scale*large1/2 + (1 - amp_scale)*small/2} {3.75*tclk + 1n} 10u)
ipin1n vdd in1n pwl(0 10u {2.75*tclk} 10u {2.75*tclk + 1n} {10u - amp_scale*large1/2 - (1 - amp_scale)*small/2}
+ {3.75*tclk} {10u - amp_scale*large1/2 - (1 - amp_scale)*small/2} {3.75*tclk + 1n} 10u)
cpd1 in1p 0 1p
cfold1p x1p 0 30f
cfold1n x1n 0 30f
vd12p d12p 0 0.25
vd12n d12n 0 0.25
xint1 vdd vss in1p in1n x1p x1n d12p d12n vbn vbs vbc vbp vbpc vref vbyp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb cm1 cm1 si_int1
rcm1 cm1 vbs 1e9
rg1p xint1.g1_p xint1.y_p 1e9
rg1n xint1.g1_n xint1.y_n 1e9

* si_int2, input on p2
xin2 vdd x2p x2n p1b p2b vbyp vss injector amp={amp_scale*large2 + (1 - amp_scale)*small}
+ t_on={3.25*tclk} t_off={4.25*tclk}
vd21p d21p 0 0.25
vd21n d21n 0 0.25
vd23p d23p 0 0.25
vd23n d23n 0 0.25
xint2 vdd vss x2p x2n d21p d21n d23p d23n vbn vbs vbc vbp vbpc vref vbyp
+ p2 p2b p2e p2eb p1 p1b p1e p1eb pse pseb cm2 cm2 si_int2
rcm2 cm2 vbs 1e9
rg2p xint2.g2_p xint2.y_p 1e9
rg2n xint2.g2_n xint2.y_n 1e9

* si_int3, input on p1
xin3 vdd x3p x3n p2b p1b vbyp vss injector amp={amp_scale*large3 + (1 - amp_scale)*small}
+ t_on={2.75*tclk} t_off={3.75*tclk}
vd32p d32p 0 0.25
vd32n d32n 0 0.25
vd34p d34p 0 0.25
vd34n d34n 0 0.25
xint3 vdd vss x3p x3n d32p d32n d34p d34n vbn vbs vbc vbp vbpc vref vbyp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb cm3 cm3 si_int3
rcm3 cm3 vbs 1e9
rg3p xint3.g1_p xint3.y_p 1e9
rg3n xint3.g1_n xint3.y_n 1e9

* si_int4, input on p2
xin4 vdd x4p x4n p1b p2b vbyp vss injector amp={amp_scale*large4 + (1 - amp_scale)*small}
+ t_on={3.25*tclk} t_off={4.25*tclk}
vd43p d43p 0 0.25
vd43n d43n 0 0.25
vd45p d45p 0 0.25
vd45n d45n 0 0.25
xint4 vdd vss x4p x4n d43p d43n d45p d45n vbn vbs vbc vbp vbpc vref vbyp
+ p2 p2b p2e p2eb p1 p1b p1e p1eb pse pseb cm4 cm4 si_int4
rcm4 cm4 vbs 1e9
rg4p xint4.g2_p xint4.y_p 1e9
rg4n xint4.g2_n xint4.y_n 1e9

* si_int5, input on p1, output pair on the next stage's diode level
xin5 vdd x5p x5n p2b p1b vbyp vss injector amp={amp_scale*large5 + (1 - amp_scale)*small}
+ t_on={2.75*tclk} t_off={3.75*tclk}
vd54p d54p 0 0.25
vd54n d54n 0 0.25
vd56p d56p 0 0.7
vd56n d56n 0 0.7
xint5 vdd vss x5p x5n d54p d54n d56p d56n vbn vbs vbc vbp vbpc vref vbyp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb cm5 cm5 si_int5
rcm5 cm5 vbs 1e9
rg5p xint5.g1_p xint5.y_p 1e9
rg5n xint5.g1_n xint5.y_n 1e9
