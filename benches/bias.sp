Skalder bias_gen: every bias line against a replica of the device that uses it

* supply ramp and bench reference
* The reference stops pushing once it has less than 100 mV of headroom, so the iref
* pin can't be driven to a huge voltage while the supply is still below threshold.
vsup vdd 0 pwl(0 0 1u {vdd})
vbiasmeter vdd vdd_bias 0
biref vdd iref i = 10u * min(1, max(0, v(vdd, iref) / 0.1))
xbias vdd_bias 0 iref vbn vbs vbc vbp vbpc vref vbyp idac isense bias_gen

* si_int1's sizes from the sizing table
.include $ROOT/benches/ladder_design.inc
.include $ROOT/benches/sizing.inc
.param wcopy1={ladder_k1 * store_w1}
.csparam sink_bias1=sink_bias1 design_bias1=design_bias1

* line loads of the five integrators and their CMFB
* Gate area on each line summed over the cells, times 5.5 fF/um2 (two thirds of the
* 8.3 fF/um2 oxide, as for saturated gates), to the rail of the device's source.
cload_vbn vbn 0 6.3p $ 1135 um2 of L=4 mean and branch sinks
cload_vbp vbp vdd 4.6p $ 832 um2 of Y sources
cload_vbc vbc 0 0.6p $ 104 um2 of lvt cascodes and their overlap
cload_vbpc vbpc vdd 1.6p $ 284 um2 of branch cascodes
cload_refresh vref vbs 1p $ ten 0.1 pF refresh capacitors, joined on pa
cload_vbyp vbyp 0 2.3p $ photodiode and matching cap on p2, bypassed branch nodes

* trim_dac and sense_load bias diodes
* Each is the cell's own 125-unit diode. The other unit gates are added as capacitance.
xdacdiode dacd dacd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=125
vmeter_idac dacd idac 0
cload_idac idac vdd 6.9p $ 63 units of 20 um2
xsensediode sensed sensed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=125
vmeter_isense sensed isense 0
cload_isense isense vdd 0.11p $ the shift unit

* one integrator side at rest (si_int1, side p)
* Both storage devices have their gates on Y, as each does while it samples, so the
* fold node and Y settle where the cell holds them with the input at zero. The sink
* gate is where the settled CMFB leaves it, vbs plus Y less vref.
xysrc yrest vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=80.58 ps=80.58
xcasc yrest vbc xrest 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=40.58 ps=40.58
xstore1 store1 yrest vdd vdd sky130_fd_pr__pfet_01v8 w={store_w1} l=2 ad={0.29 * store_w1} as={0.29 * store_w1} pd={store_w1 + 0.58} ps={store_w1 + 0.58}
xstore2 store2 yrest vdd vdd sky130_fd_pr__pfet_01v8 w={store_w1} l=2 ad={0.29 * store_w1} as={0.29 * store_w1} pd={store_w1 + 0.58} ps={store_w1 + 0.58}
vmeter_store1 store1 xrest 0
vmeter_store2 store2 xrest 0
xsink xrest cm 0 0 sky130_fd_pr__nfet_01v8 w={sink_bias1 / 4u} l=0.5 ad={0.29 * sink_bias1 / 4u} as={0.29 * sink_bias1 / 4u} pd={sink_bias1 / 4u + 0.58} ps={sink_bias1 / 4u + 0.58}
cstore yrest vdd 3.27p
bcm cm 0 v = v(vbs) + v(yrest) - v(vref)
cfold xrest 0 20f

* levels for the replicas' drains
efold fold 0 xrest 0 1
ey ylevel 0 yrest 0 1

* replicas, each with its gate on a line and its drain where the cell puts it
* Design currents: 10 uA for a 20/4 sink at 2 uA/sq, si_int1's fold-node sink at 4 uA/um,
* 20 uA for an 80/2 Y source and si_int1's storage bias at 0.5 uA/sq, both from the sizing
* table, and 5 uA into each bias diode of trim_dac and sense_load.
xrep_vbn rep_vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=20.58 ps=20.58
vmeter_vbn fold rep_vbn 0
xrep_vbs rep_vbs vbs 0 0 sky130_fd_pr__nfet_01v8 w={sink_bias1 / 4u} l=0.5 ad={0.29 * sink_bias1 / 4u} as={0.29 * sink_bias1 / 4u} pd={sink_bias1 / 4u + 0.58} ps={sink_bias1 / 4u + 0.58}
vmeter_vbs fold rep_vbs 0
xrep_vbp rep_vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=80.58 ps=80.58
vmeter_vbp rep_vbp ylevel 0
xrep_vref rep_vref vref vdd vdd sky130_fd_pr__pfet_01v8 w={store_w1} l=2 ad={0.29 * store_w1} as={0.29 * store_w1} pd={store_w1 + 0.58} ps={store_w1 + 0.58}
vmeter_vref rep_vref fold 0

* vbpc: a K1 branch copy under its cascode, against the same copy with the storage
* device's own drain voltage, which is what the branch is meant to copy
xrep_copy rep_copy yrest vdd vdd sky130_fd_pr__pfet_01v8 w={wcopy1} l=2 ad={0.29 * wcopy1} as={0.29 * wcopy1} pd={wcopy1 + 0.58} ps={wcopy1 + 0.58}
xrep_copyc rep_vbpc vbpc rep_copy vdd sky130_fd_pr__pfet_01v8 w={wcopy1} l=0.5 ad={0.29 * wcopy1} as={0.29 * wcopy1} pd={wcopy1 + 0.58} ps={wcopy1 + 0.58}
vmeter_vbpc rep_vbpc fold 0
xrep_plain rep_plain yrest vdd vdd sky130_fd_pr__pfet_01v8 w={wcopy1} l=2 ad={0.29 * wcopy1} as={0.29 * wcopy1} pd={wcopy1 + 0.58} ps={wcopy1 + 0.58}
vmeter_plain rep_plain fold 0

.control
set num_threads=1
save i(vbiasmeter) i(vmeter_vbn) i(vmeter_vbs) i(vmeter_vbp) i(vmeter_vbpc) i(vmeter_plain)
save i(vmeter_vref) i(vmeter_idac) i(vmeter_isense) i(vmeter_store1) i(vmeter_store2)
save v(vbn) v(vbs) v(vbc) v(vbp) v(vbpc) v(vref) v(vbyp) v(idac) v(isense) v(xrest) v(xbias.sfold)
tran 10n 20u 0 20n

* settled point, mean of the last 2 us
meas tran i_vbn avg i(vmeter_vbn) from=18u to=20u
meas tran i_vbs avg i(vmeter_vbs) from=18u to=20u
meas tran i_vbp avg i(vmeter_vbp) from=18u to=20u
meas tran i_vbpc avg i(vmeter_vbpc) from=18u to=20u
meas tran i_plain avg i(vmeter_plain) from=18u to=20u
meas tran i_vref avg i(vmeter_vref) from=18u to=20u
meas tran i_idac avg i(vmeter_idac) from=18u to=20u
meas tran i_isense avg i(vmeter_isense) from=18u to=20u
meas tran i_store1 avg i(vmeter_store1) from=18u to=20u
meas tran i_store2 avg i(vmeter_store2) from=18u to=20u
meas tran v_fold avg v(xrest) from=18u to=20u
meas tran v_sfold avg v(xbias.sfold) from=18u to=20u
meas tran v_vbyp avg v(vbyp) from=18u to=20u
meas tran i_supply avg i(vbiasmeter) from=18u to=20u

* errors in percent, in port order
* vbc and vbyp set levels, not currents. The fold node that the cascode on vbc gives
* is compared with sfold, the drain level at which bias_gen sets vbs, and vbyp with
* the fold node.
let e_vbn = (i_vbn / 10u - 1) * 100
let e_vbs = (i_vbs / sink_bias1 - 1) * 100
let e_vbc = (v_fold / v_sfold - 1) * 100
let e_vbp = (i_vbp / 20u - 1) * 100
let e_vbpc = (i_vbpc / i_plain - 1) * 100
let e_vref = (i_vref / design_bias1 - 1) * 100
let e_vbyp = (v_vbyp / v_fold - 1) * 100
let e_idac = (i_idac / 5u - 1) * 100
let e_isense = (i_isense / 5u - 1) * 100
echo "bias_error_pct = $&e_vbn vbn"
echo "bias_error_pct = $&e_vbs vbs"
echo "bias_error_pct = $&e_vbc vbc"
echo "bias_error_pct = $&e_vbp vbp"
echo "bias_error_pct = $&e_vbpc vbpc"
echo "bias_error_pct = $&e_vref vref"
echo "bias_error_pct = $&e_vbyp vbyp"
echo "bias_error_pct = $&e_idac idac"
echo "bias_error_pct = $&e_isense isense"

* the storage bias that these lines give one cell at rest
let e_store = ((i_store1 + i_store2) / 52u - 1) * 100
echo "storage_error_pct = $&e_store"

* start-up: time after which each line stays within 1 mV of its settled level
foreach line vbn vbs vbc vbp vbpc vref vbyp idac isense
  meas tran final_$line avg v($line) from=18u to=20u
  let away = abs(v($line) - final_$line)
  meas tran t_$line when away=1m fall=last
  let start_us = t_$line * 1e6
  echo "startup_us = $&start_us $line"
end

let supply = i_supply * 1e6
echo "supply_ua = $&supply"
let fold_mv = v_fold * 1000
echo "fold_mv = $&fold_mv"
.endc
.end
