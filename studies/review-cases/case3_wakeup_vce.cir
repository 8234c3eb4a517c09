Case 3: RF stage VCE during wake-up, tt, 3.3 V, 27 C
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include parts.inc

.param wake = 5n
.param ramp_time = 3n
.param precharge = 0
.param cascode_volts = 1.85
.csparam edge = {wake}

* SUPPLY, PD AND IDEAL BIASES
* The dc values of PD and the ramp give the running state for op, and the
* values at time zero give the power-down state that the transient starts
* from. The cascode base splits Q2's path evenly at tt, near 0.95 V on Q2 and
* 0.90 V on QC2, and is up from the start.
Vcc vcc 0 3.3
Vpd pd 0 dc 0 pwl(0 3.3 {wake} 3.3 {wake+100p} 0)
Vlo lo 0 2.75
Vcascode cascode 0 {cascode_volts}

* Q1 BASE RAMP
* The ramp ends at the loop's settled value, taken from a replica loop that
* the stage does not load.
Vramp ramp 0 dc 1 pwl(0 0 {wake} 0 {wake+ramp_time} 1)
Xreplica loop_value bias_loop
Bbase base 0 V = v(loop_value)*v(ramp)

* RF SOURCE AND COUPLER
Vrf rf_source 0 0
Rrf rf_source rf 50
Xcoupler rf a cap_cmim w=36.5u l=36.5u

* RF STAGE
Vq1 qe1 c_q1 0
Xq1 c_q1 base e1 npn_6
Xre1 e1 a signal_degeneration
Vq3 a c_q3 0
Xq3 c_q3 a e3 npn_6
Xre3 e3 0 signal_degeneration
Vq2 c2 c_q2 0
Xq2 c_q2 a e2 npn_6
Xre2 e2 0 signal_degeneration
Vqc2 qe2 c_qc2 0
Xqc2 c_qc2 cascode c2 npn_6

* QUAD AND LOADS
Xloadp vcc ifp load_resistor
Xloadn vcc ifn load_resistor
Vq5 ifp c_q5 0
Xq5 c_q5 lo qe1 npn_3
Vq6 ifn c_q6 0
Xq6 c_q6 lo qe1 npn_3
Vq7 ifp c_q7 0
Xq7 c_q7 lo qe2 npn_3
Vq8 ifn c_q8 0
Xq8 c_q8 lo qe2 npn_3

* NODE A HOLD AND PRECHARGE
* Ideal switches close while PD is high and open at the wake-up edge. Node A
* is held at 0 V, or at its running level when precharge is set. Q2's
* collector and both quad emitter nodes are held at their running levels only
* when precharge is set. The levels come from the running operating point
* before each transient.
.model hold_switch sw vt=1.65 vh=0 ron=1 roff=1e12
Bprecharge precharge_enable 0 V = precharge*v(pd)
Vlevel_a level_a 0 0
Sa level_a a pd 0 hold_switch
Vlevel_c2 level_c2 0 0
Sc2 level_c2 c2 precharge_enable 0 hold_switch
Vlevel_qe1 level_qe1 0 0
Sqe1 level_qe1 qe1 precharge_enable 0 hold_switch
Vlevel_qe2 level_qe2 0 0
Sqe2 level_qe2 qe2 precharge_enable 0 hold_switch

.control
foreach ramp 3 20
  foreach held 0 1
    if $ramp lt 10
      set run = fast
    else
      set run = slow
    end
    if $held eq 1
      set run = {$run}_precharged
    end
    alterparam ramp_time = {$ramp}n
    alterparam precharge = $held
    reset

    * RUNNING LEVELS
    op
    let running_iq = i(vq1)*1e3
    let running_base = v(base)
    let running_a = v(a)
    let running_c2 = v(c2)
    let running_qe1 = v(qe1)
    echo "{$run}_running_iq_ma = $&running_iq"
    echo "{$run}_running_q1_base_v = $&running_base"
    echo "{$run}_running_node_a_v = $&running_a"
    echo "{$run}_running_q2_collector_v = $&running_c2"
    echo "{$run}_running_quad_emitter_v = $&running_qe1"
    if $held eq 1
      let level = v(a)
      alter vlevel_a dc = $&level
      let level = v(c2)
      alter vlevel_c2 dc = $&level
      let level = v(qe1)
      alter vlevel_qe1 dc = $&level
      let level = v(qe2)
      alter vlevel_qe2 dc = $&level
    end

    * WAKE-UP
    tran 5p 60n 0 5p
    write ../../build/studies/review-cases/case3_{$run}.raw v(pd) v(base) v(a) v(e1) v(e2) v(e3) v(c2) v(qe1) v(qe2) v(ifp) v(ifn) i(vq1) i(vq2) i(vq3) i(vqc2) i(vq5) i(vq6) i(vq7) i(vq8) i(vcc)

    * POWER-DOWN CURRENTS
    let pd_supply = -i(vcc)*1e3
    let pd_node_a = -i(vlevel_a)*1e3
    let before = edge - 100p
    meas tran pd_supply_ma find pd_supply at=$&before
    meas tran pd_node_a_ma find pd_node_a at=$&before
    echo "{$run}_pd_supply_ma = $&pd_supply_ma"
    echo "{$run}_pd_node_a_hold_ma = $&pd_node_a_ma"

    * QUAD EMITTER NODE
    meas tran pd_quad_emitter find v(qe1) at=$&before
    meas tran quad_emitter_peak max v(qe1)
    echo "{$run}_pd_quad_emitter_v = $&pd_quad_emitter"
    echo "{$run}_quad_emitter_peak_v = $&quad_emitter_peak"

    * UNIT COUNTS AND TERMINAL VOLTAGES
    let units_q1 = 6
    let units_q2 = 6
    let units_q3 = 6
    let units_qc2 = 6
    let units_q5 = 3
    let units_q6 = 3
    let units_q7 = 3
    let units_q8 = 3
    let vce_q1 = v(c_q1) - v(e1)
    let vce_q2 = v(c_q2) - v(e2)
    let vce_q3 = v(c_q3) - v(e3)
    let vce_qc2 = v(c_qc2) - v(c2)
    let vce_q5 = v(c_q5) - v(qe1)
    let vce_q6 = v(c_q6) - v(qe1)
    let vce_q7 = v(c_q7) - v(qe2)
    let vce_q8 = v(c_q8) - v(qe2)
    let veb_q1 = v(e1) - v(base)
    let veb_q2 = v(e2) - v(a)
    let veb_q3 = v(e3) - v(a)
    let veb_qc2 = v(c2) - v(cascode)
    let veb_q5 = v(qe1) - v(lo)
    let veb_q6 = v(qe1) - v(lo)
    let veb_q7 = v(qe2) - v(lo)
    let veb_q8 = v(qe2) - v(lo)

    * VCE WHILE CONDUCTING AND REVERSE VEB
    * Each unit is one npn13G2 instance, so the 10 uA threshold applies to the
    * array current over its unit count.
    foreach device q1 q2 q3 qc2 q5 q6 q7 q8
      let unit_current = i(v{$device})/units_{$device}
      let conducting = unit_current gt 10u
      let peak_current = vecmax(unit_current)*1e6
      let vce_max = vecmax(vce_{$device}*conducting)
      let over = conducting*(vce_{$device} gt 1.6)
      meas tran over_time integ over
      let over_ns = over_time*1e9
      let veb_max = vecmax(veb_{$device})
      echo "{$run}_{$device}_unit_current_peak_ua = $&peak_current"
      echo "{$run}_{$device}_vce_max_v = $&vce_max"
      echo "{$run}_{$device}_over_limit_ns = $&over_ns"
      echo "{$run}_{$device}_reverse_veb_max_v = $&veb_max"
    end
  end
end
.endc
.end
