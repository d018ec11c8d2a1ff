si_int1 settling, full-scale step from a neighbour branch on each phase, and common-mode decay

.include $ROOT/benches/cell_bench.inc
.include $ROOT/benches/sizing.inc

* neighbour branch widths, si_int2's copy and sink densities
.param wcopy={branch_bias2 / 0.25u}
.param wsink={branch_bias2 / 0.5u}

* bench copy: bias, si_int1 with photodiode and neighbour branch, si_int2 as load
.subckt settle_copy vdd vss p1s p1bs p1es p1ebs p2s p2bs p2es p2ebs pses psebs cmstep=0
xbias vdd vss vbn vbs vbc vbp vbpc vref vbyp bench_bias
xfeeds p1s p1bs p1es p1ebs p2s p2bs p2es p2ebs pses psebs p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb phase_feeds

* photodiode and replica on the input pins
iinp vdd inp 10u
cpd inp 0 1p
iinn vdd inn 10u

* neighbour branch, a copy of si_int2's at its design bias a side
* The step is 5.66 uA differential, set while the branch is bypassed, so it reaches xp/xn at the p1 steering edge.
idrvp dp 0 pwl(0 {branch_bias2} 1310n {branch_bias2} 1311n {branch_bias2 + input_peak})
idrvn dn 0 pwl(0 {branch_bias2} 1310n {branch_bias2} 1311n {branch_bias2 - input_peak})
xdiop dp dp vdd vdd sky130_fd_pr__pfet_01v8 w={wcopy} l=2 ad={0.29 * wcopy} as={0.29 * wcopy} pd={wcopy + 0.58} ps={wcopy + 0.58}
xcpyp bcp dp vdd vdd sky130_fd_pr__pfet_01v8 w={wcopy} l=2 ad={0.29 * wcopy} as={0.29 * wcopy} pd={wcopy + 0.58} ps={wcopy + 0.58}
xcasp bop vbpc bcp vdd sky130_fd_pr__pfet_01v8 w={wcopy} l=0.5 ad={0.29 * wcopy} as={0.29 * wcopy} pd={wcopy + 0.58} ps={wcopy + 0.58}
xsnkp bop vbn vss vss sky130_fd_pr__nfet_01v8 w={wsink} l=4 ad={0.29 * wsink} as={0.29 * wsink} pd={wsink + 0.58} ps={wsink + 0.58}
xstrp bop p2b xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypp bop p1b vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xdion dn dn vdd vdd sky130_fd_pr__pfet_01v8 w={wcopy} l=2 ad={0.29 * wcopy} as={0.29 * wcopy} pd={wcopy + 0.58} ps={wcopy + 0.58}
xcpyn bcn dn vdd vdd sky130_fd_pr__pfet_01v8 w={wcopy} l=2 ad={0.29 * wcopy} as={0.29 * wcopy} pd={wcopy + 0.58} ps={wcopy + 0.58}
xcasn bon vbpc bcn vdd sky130_fd_pr__pfet_01v8 w={wcopy} l=0.5 ad={0.29 * wcopy} as={0.29 * wcopy} pd={wcopy + 0.58} ps={wcopy + 0.58}
xsnkn bon vbn vss vss sky130_fd_pr__nfet_01v8 w={wsink} l=4 ad={0.29 * wsink} as={0.29 * wsink} pd={wsink + 0.58} ps={wsink + 0.58}
xstrn bon p2b xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xbypn bon p1b vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* common-mode step into both fold nodes, steered like the neighbour branch
* It rises in the gap before the second clock's p1.
icmp vdd cmp pwl(0 0 199n 0 200n {cmstep})
xcmstrp cmp p2b xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xcmbypp cmp p1b vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
icmn vdd cmn pwl(0 0 199n 0 200n {cmstep})
xcmstrn cmn p2b xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xcmbypn cmn p1b vbyp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* cell under test
xint1 vdd vss inp inn xp xn o2p o2n vbn vbs vbc vbp vbpc vref vbyp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pse pseb cm1 cm1 si_int1

* next stage, si_int2 on the opposite phases, its own branches into fold-node levels
xint2 vdd vss o2p o2n o1p o1n o3p o3n vbn vbs vbc vbp vbpc vref vbyp
+ p2 p2b p2e p2eb p1 p1b p1e p1eb pse pseb cm2 cm2 si_int2
vo1p o1p 0 0.25
vo1n o1n 0 0.25
vo3p o3p 0 0.25
vo3n o3n 0 0.25

* CMFB start at vbs
* The 1 Gohm ties set the operating point with the sense caps near their settled charge,
* which shortens the slow refresh tail of the start-up. They act only over milliseconds.
rcm1 cm1 vbs 1e9
rcm2 cm2 vbs 1e9
.ends

* supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* bench phases, 1 ns edges
* p1e and p2e both start high, so both storage devices are diode-connected at the operating point.
xsources p1s p1bs p1es p1ebs p2s p2bs p2es p2ebs pses psebs phase_sources early_start=1

* reference copy, and a copy with a 2 uA common-mode step
* We take the common-mode response as the difference of the two, because the slow
* refresh tail of the start-up would otherwise swamp it.
xref vdd vss p1s p1bs p1es p1ebs p2s p2bs p2es p2ebs pses psebs settle_copy cmstep=0
xcm vdd vss p1s p1bs p1es p1ebs p2s p2bs p2es p2ebs pses psebs settle_copy cmstep=2u

.control
set num_threads=1
* Storage gates are read instead of drain currents, because extraction renames the devices
* and keeps the nets. Settling to 0.1 % of the gate's step differs by under 1 ns.
save v(xref.xint1.g1_p) v(xref.xint1.g1_n) v(xref.xint1.g2_p) v(xref.xint1.g2_n) v(xcm.xint1.g1_p) v(xcm.xint1.g1_n) i(vsup)
* 0.2 ns steps read the settling time within 0.01 ns of 0.05 ns steps, in a quarter of the time
tran 0.05n 1.6u 0 0.2n
let m1p = v(xref.xint1.g1_p)
let m1n = v(xref.xint1.g1_n)
let m2p = v(xref.xint1.g2_p)
let m2n = v(xref.xint1.g2_n)

* phase a: device 1 from the p1 edge (1403 ns) to p1e falling (1495.5 ns)
meas tran a_p_start find m1p at=1400n
meas tran a_p_final find m1p at=1495n
meas tran a_n_start find m1n at=1400n
meas tran a_n_final find m1n at=1495n
let erra_p = abs(m1p - a_p_final) / abs(a_p_final - a_p_start)
let erra_n = abs(m1n - a_n_final) / abs(a_n_final - a_n_start)
meas tran ta_p when erra_p=1e-3 fall=last from=1403n to=1495n
meas tran ta_n when erra_n=1e-3 fall=last from=1403n to=1495n

* phase b: device 2 from the p2 edge (1503 ns) to p2e falling (1595.5 ns)
meas tran b_p_start find m2p at=1500n
meas tran b_p_final find m2p at=1595n
meas tran b_n_start find m2n at=1500n
meas tran b_n_final find m2n at=1595n
let errb_p = abs(m2p - b_p_final) / abs(b_p_final - b_p_start)
let errb_n = abs(m2n - b_n_final) / abs(b_n_final - b_n_start)
meas tran tb_p when errb_p=1e-3 fall=last from=1503n to=1595n
meas tran tb_n when errb_n=1e-3 fall=last from=1503n to=1595n

let settle_a = (max(ta_p, ta_n) - 1403n) * 1e9
let settle_b = (max(tb_p, tb_n) - 1503n) * 1e9
let settle = max(settle_a, settle_b)

* differential part alone, for comparison
let dif1 = m1p - m1n
let dif2 = m2p - m2n
meas tran da_start find dif1 at=1400n
meas tran da_final find dif1 at=1495n
meas tran db_start find dif2 at=1500n
meas tran db_final find dif2 at=1595n
let errda = abs(dif1 - da_final) / abs(da_final - da_start)
let errdb = abs(dif2 - db_final) / abs(db_final - db_start)
meas tran tda when errda=1e-3 fall=last from=1403n to=1495n
meas tran tdb when errdb=1e-3 fall=last from=1503n to=1595n
let settle_diff = max(tda - 1403n, tdb - 1503n) * 1e9
echo "settle_diff_ns = $&settle_diff"
echo "phase_a_ns = $&settle_a"
echo "phase_b_ns = $&settle_b"
echo "settle_ns = $&settle"
meas tran isup avg i(vsup) from=1200n to=1400n

* common-mode response, device 1 at the end of p1, before the differential step arrives
* The ratio of successive clock-to-clock changes equals e[n+1]/e[n] of a decaying error
* and needs no final value, which the refresh tail would take many clocks to reach.
let cmresp = (v(xcm.xint1.g1_p) + v(xcm.xint1.g1_n) - m1p - m1n) / 2
meas tran cm_0 find cmresp at=295n
meas tran cm_1 find cmresp at=495n
meas tran cm_2 find cmresp at=695n
meas tran cm_3 find cmresp at=895n
meas tran cm_4 find cmresp at=1095n
meas tran cm_5 find cmresp at=1295n
* A change under 1 % of the first one counts as 1 % of it, because once the error is that
* small the ratio of two changes is simulator noise (changes of 0.2 uV on the extracted cell).
let floor = 1e-2 * abs(cm_1 - cm_0)
let cm_ratio_1 = abs(cm_2 - cm_1) / max(abs(cm_1 - cm_0), floor)
let cm_ratio_2 = abs(cm_3 - cm_2) / max(abs(cm_2 - cm_1), floor)
let cm_ratio_3 = abs(cm_4 - cm_3) / max(abs(cm_3 - cm_2), floor)
let cm_ratio_4 = abs(cm_5 - cm_4) / max(abs(cm_4 - cm_3), floor)
* one figure a clock, each judged against the row
echo "cm_decay = $&cm_ratio_1"
echo "cm_decay = $&cm_ratio_2"
echo "cm_decay = $&cm_ratio_3"
echo "cm_decay = $&cm_ratio_4"
.endc
.end
