si_int1 integration check, 1 uA differential DC input

* supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd iref 10u
xbias vdd vss iref vbn vbs vbc vbp vbpc vref vbyp idac isense bias_gen
vdac idac 0 0.6
vsense isense 0 0.6

* bench phases, 1 ns edges through 100 ohm
* p2 starts high so both storage gates see Y in the first clock, and pse with it.
vp1 p1s 0 pulse(0 {vdd} 2n 1n 1n 95n 200n)
vp1b p1bs 0 pulse({vdd} 0 2n 1n 1n 95n 200n)
vp1e p1es 0 pulse(0 {vdd} 2n 1n 1n 92.5n 200n)
vp1eb p1ebs 0 pulse({vdd} 0 2n 1n 1n 92.5n 200n)
vp2 p2s 0 pulse({vdd} 0 198n 1n 1n 103n 200n)
vp2b p2bs 0 pulse(0 {vdd} 198n 1n 1n 103n 200n)
vp2e p2es 0 pulse({vdd} 0 195.5n 1n 1n 105.5n 200n)
vp2eb p2ebs 0 pulse(0 {vdd} 195.5n 1n 1n 105.5n 200n)
vpse pses 0 pulse({vdd} 0 195.5n 1n 1n 5.5n 100n)
vpseb psebs 0 pulse(0 {vdd} 195.5n 1n 1n 5.5n 100n)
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

* input pins: photodiode and replica means with 1 uA differential on top, 1 pF photodiode on inp
iinp vdd inp 10.5u
cpd inp 0 1p
iinn vdd inn 9.5u

* output branch into a fold-node level
vo2p o2p 0 0.2
vo2n o2n 0 0.2

xint vdd vss inp inn xp xn o2p o2n vbn vbs vbc vbp vbpc vref vbyp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb cm cm si_int1

* CMFB start at vbs, through 1 Gohm for the operating point
rcm cm vbs 1e9

.control
set num_threads=1
save v(xp) v(xn) v(cm) v(xint.y_p) v(xint.y_n) v(inp) v(vbn) v(vbs) v(vref) v(vbc) v(vbyp) v(vbpc) v(vbp) i(vsup) i(vo2p) i(vo2n) @m.xint.xstore2_p.msky130_fd_pr__pfet_01v8[id] @m.xint.xstore2_n.msky130_fd_pr__pfet_01v8[id] @m.xint.xstore1_p.msky130_fd_pr__pfet_01v8[id] @m.xint.xsink_p.msky130_fd_pr__nfet_01v8[id] @m.xint.xcasc_p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xint.xmean_p.msky130_fd_pr__nfet_01v8[id]
tran 0.2n 2u
let m2p = -@m.xint.xstore2_p.msky130_fd_pr__pfet_01v8[id]
let m2n = -@m.xint.xstore2_n.msky130_fd_pr__pfet_01v8[id]
let dif = m2p - m2n
let com = (m2p + m2n)/2
foreach t 190n 390n 590n 790n 990n 1190n 1390n 1590n 1790n 1990n
  meas tran dd find dif at=$t
  meas tran cc find com at=$t
  meas tran vc find v(cm) at=$t
  meas tran io find i(vo2p) at=$t
end
meas tran isup avg i(vsup) from=1u to=2u
meas tran vxp avg v(xp) from=1u to=2u
meas tran vyp avg v(xint.y_p) from=1u to=2u
print v(vbn)[0] v(vbs)[0] v(vref)[0] v(vbc)[0] v(vbyp)[0] v(vbpc)[0] v(vbp)[0]
let isink=@m.xint.xsink_p.msky130_fd_pr__nfet_01v8[id]
let icas=@m.xint.xcasc_p.msky130_fd_pr__nfet_01v8_lvt[id]
let imean=@m.xint.xmean_p.msky130_fd_pr__nfet_01v8[id]
let im1=@m.xint.xstore1_p.msky130_fd_pr__pfet_01v8[id]
print isink[length(isink)-1] icas[length(icas)-1] imean[length(imean)-1] im1[length(im1)-1]
.endc
.end
