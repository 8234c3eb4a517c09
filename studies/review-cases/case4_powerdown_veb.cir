Case 4: quad reverse VEB on power-down entry, tt, 3.3 V, 27 C
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include parts.inc

.param power_down = 5n
.param emitter_wiring = 0
.csparam edge = {power_down}

* SUPPLY AND PD
* The dc values give the power-down state for op, and the values at time zero
* give the running state that the transient starts from.
Vcc vcc 0 3.3
Vpd pd 0 dc 3.3 pwl(0 0 {power_down} 0 {power_down+100p} 3.3)

* LO BIAS NODE
* Ideal stand-in for the LO bias network, 10 kohm and 1 pF for a 10 ns time
* constant, driven from 2.75 V to 0 V by the PD edge.
Vlo_source lo_source 0 dc 0 pwl(0 2.75 {power_down} 2.75 {power_down+100p} 0)
Rlo lo_source lo 10k
Clo lo 0 1p

* Q1 BASE
* The loop's running value from a replica, pulled to 0 V by the PD edge.
Xreplica loop_value bias_loop
Bbase base 0 V = v(loop_value)*(1 - v(pd)/3.3)

* RF SOURCE AND COUPLER
Vrf rf_source 0 0
Rrf rf_source rf 50
Xcoupler rf a cap_cmim w=36.5u l=36.5u

* RF STAGE, Q1 SIDE
Vq1 qe1 c_q1 0
Xq1 c_q1 base e1 npn_6
Xre1 e1 a signal_degeneration
Xq3 a a e3 npn_6
Xre3 e3 0 signal_degeneration

* QUAD PAIR AND LOADS
Xloadp vcc ifp load_resistor
Xloadn vcc ifn load_resistor
Xq5 ifp lo qe1 npn_3
Xq6 ifn lo qe1 npn_3

* WIRING SENSITIVITY
* Capacitance from the quad emitter node to ground, zero for the case as
* written. The schematic has none, and the routed block will.
Cwiring qe1 0 {emitter_wiring}

.control
* DC POWER-DOWN VALUES
op
let pd_base = v(lo)
let pd_emitter = v(qe1)
let pd_reverse_veb = v(qe1) - v(lo)
echo "dc_power_down_base_v = $&pd_base"
echo "dc_power_down_emitter_v = $&pd_emitter"
echo "dc_power_down_reverse_veb_v = $&pd_reverse_veb"
let level = pd_base + 10m
set settle_level = $&level

* POWER-DOWN ENTRY
foreach wiring 0 5 10
  set run = wiring_{$wiring}ff
  alterparam emitter_wiring = {$wiring}f
  reset
  tran 10p 305n 0 10p
  write ../../build/studies/review-cases/case4_{$run}.raw v(pd) v(lo) v(qe1) v(base) v(a) v(e1) v(ifp) i(vq1)

  let veb = v(qe1) - v(lo)
  let veb_q1 = v(e1) - v(base)
  let before = edge - 100p
  let after_5ns = edge + 5n
  let after_20ns = edge + 20n
  let after_300ns = edge + 300n
  meas tran base_running find v(lo) at=$&before
  meas tran emitter_running find v(qe1) at=$&before
  meas tran veb_5ns find veb at=$&after_5ns
  meas tran veb_20ns find veb at=$&after_20ns
  meas tran veb_max max veb
  meas tran veb_end find veb at=$&after_300ns
  meas tran near_max_time when veb=veb_max-10m rise=1
  meas tran settle_time when v(lo)=$settle_level fall=last
  meas tran q1_veb_max max veb_q1
  let near_max_after = (near_max_time - edge)*1e9
  let settle_after = (settle_time - edge)*1e9

  echo "{$run}_running_base_v = $&base_running"
  echo "{$run}_running_emitter_v = $&emitter_running"
  echo "{$run}_reverse_veb_5ns_v = $&veb_5ns"
  echo "{$run}_reverse_veb_20ns_v = $&veb_20ns"
  echo "{$run}_reverse_veb_max_v = $&veb_max"
  echo "{$run}_reverse_veb_within_10mv_of_max_ns = $&near_max_after"
  echo "{$run}_reverse_veb_300ns_v = $&veb_end"
  echo "{$run}_base_within_10mv_ns = $&settle_after"
  echo "{$run}_q1_reverse_veb_max_v = $&q1_veb_max"
end
.endc
.end
