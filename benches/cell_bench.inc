* sources shared by the cell testbenches

* bias block
.subckt bench_bias vdd vss vbn vbs vbc vbp vbpc vref vbyp
iref vdd iref 10u
xbias vdd vss iref vbn vbs vbc vbp vbpc vref vbyp idac isense bias_gen
vdac idac 0 0.6
vsense isense 0 0.6
.ends

* clocked phases, 1 ns edges through 100 ohm
* p2 starts high so both storage gates see Y in the first clock. With early_start=1, p1e
* starts high as well, so both storage devices are diode-connected at the operating point.
.subckt clocked_phases p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb early_start=0
xsources p1s p1bs p1es p1ebs p2s p2bs p2es p2ebs pses psebs phase_sources early_start={early_start}
xfeeds p1s p1bs p1es p1ebs p2s p2bs p2es p2ebs pses psebs p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb phase_feeds
.ends

* pulse sources alone, for a testbench that feeds several copies
.subckt phase_sources p1s p1bs p1es p1ebs p2s p2bs p2es p2ebs pses psebs early_start=0
vp1 p1s 0 pulse(0 {vdd} 2n 1n 1n 95n 200n)
vp1b p1bs 0 pulse({vdd} 0 2n 1n 1n 95n 200n)
vp1e p1es 0 pulse({early_start ? vdd : 0} {early_start ? 0 : vdd} {early_start ? 95.5n : 2n} 1n 1n {early_start ? 105.5n : 92.5n} 200n)
vp1eb p1ebs 0 pulse({early_start ? 0 : vdd} {early_start ? vdd : 0} {early_start ? 95.5n : 2n} 1n 1n {early_start ? 105.5n : 92.5n} 200n)
vp2 p2s 0 pulse({vdd} 0 198n 1n 1n 103n 200n)
vp2b p2bs 0 pulse(0 {vdd} 198n 1n 1n 103n 200n)
vp2e p2es 0 pulse({vdd} 0 195.5n 1n 1n 105.5n 200n)
vp2eb p2ebs 0 pulse(0 {vdd} 195.5n 1n 1n 105.5n 200n)

* CMFB sense enable, p1e OR p2e, one pulse each half clock
* With early_start=0 the first clock also drops pse in the 96.5 to 102 ns gap while p2e is
* still high. That clock is start-up only. With early_start=1 pse stays high until 195.5 ns.
vpse pses 0 pulse({vdd} 0 {early_start ? 195.5n : 95.5n} 1n 1n 5.5n 100n)
vpseb psebs 0 pulse(0 {vdd} {early_start ? 195.5n : 95.5n} 1n 1n 5.5n 100n)
.ends

* 100 ohm feeds, one set for each copy
.subckt phase_feeds p1s p1bs p1es p1ebs p2s p2bs p2es p2ebs pses psebs p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1e p1es p1e 100
rp1eb p1ebs p1eb 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rp2e p2es p2e 100
rp2eb p2ebs p2eb 100
rpse pses pse 100
rpseb psebs pseb 100
.ends

* held phases, sense sets the level of pse
.subckt held_phases p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb on1=1 on2=0 sense=1
vp1 p1 0 {vdd*on1}
vp1b p1b 0 {vdd*(1-on1)}
vp1e p1e 0 {vdd*on1}
vp1eb p1eb 0 {vdd*(1-on1)}
vp2 p2 0 {vdd*on2}
vp2b p2b 0 {vdd*(1-on2)}
vp2e p2e 0 {vdd*on2}
vp2eb p2eb 0 {vdd*(1-on2)}
vpse pse 0 {vdd*sense}
vpseb pseb 0 {vdd*(1-sense)}
.ends

* phases of the sense load and comparator, 200 ns period, through 100 ohm
* p1eb rises 2 ns before p1 falls, so the decision is taken at the end of the valid phase.
.subckt strobe_phases p1 p1b p2 p2b p1eb
Vp1 p1src 0 PWL(0 0 2n 0 3n {vdd} 96n {vdd} 97n 0 200n 0) r=0
Vp1b p1bsrc 0 PWL(0 {vdd} 2n {vdd} 3n 0 96n 0 97n {vdd} 200n {vdd}) r=0
Vp2 p2src 0 PWL(0 0 101n 0 102n {vdd} 196n {vdd} 197n 0 200n 0) r=0
Vp2b p2bsrc 0 PWL(0 {vdd} 101n {vdd} 102n 0 196n 0 197n {vdd} 200n {vdd}) r=0
Vp1eb p1ebsrc 0 PWL(0 {vdd} 2n {vdd} 3n 0 94n 0 95n {vdd} 200n {vdd}) r=0
Rp1 p1src p1 100
Rp1b p1bsrc p1b 100
Rp2 p2src p2 100
Rp2b p2bsrc p2b 100
Rp1eb p1ebsrc p1eb 100
.ends
