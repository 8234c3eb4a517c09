Case 2: quad and Q1 headroom at 3.0 V, slow HBT, wcs rppd
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.include parts.inc

* SUPPLY AND LO BIAS
Vcc vcc 0 3.0
Vlo lo 0 2.75

* STACK
* One quad device carries all of Q1's current, as at an LO peak, so the load
* carries Iq as it does in the block.
Xload vcc out load_resistor
Vq5 out c_q5 0
Xq5 c_q5 lo qe npn_3
Vq1 qe c_q1 0
Xq1 c_q1 base e1 npn_6
Xre1 e1 a signal_degeneration
Xq3 a a e3 npn_6
Xre3 e3 0 signal_degeneration

* LOOP
Xloop base bias_loop

* Start values for the operating points. They cut down ngspice's gmin
* stepping here but do not remove it, and no figure moves past its fifth digit.
.nodeset v(base)=1.8 v(a)=0.9 v(qe)=1.9 v(out)=2.6 v(e1)=1.0 v(e3)=0.09
.nodeset v(xloop.middle)=0.9 v(xloop.eb1)=1.0 v(xloop.eb2)=0.09

.control
foreach celsius -40 27 125
  if $celsius lt 0
    set corner = cold
  else
    if $celsius gt 100
      set corner = hot
    else
      set corner = room
    end
  end
  option temp=$celsius

  * AT 2.75 V LO BIAS
  op
  let iq = i(vq1)*1e3
  let base_v = v(base)
  let q1_vcb = v(qe) - v(base)
  let quad_collector = v(out)
  let quad_vce = v(out) - v(qe)
  let quad_vbc = v(lo) - v(out)
  echo "{$corner}_iq_ma = $&iq"
  echo "{$corner}_q1_base_v = $&base_v"
  echo "{$corner}_quad_collector_v = $&quad_collector"
  echo "{$corner}_q1_vcb_v = $&q1_vcb"
  echo "{$corner}_quad_vce_v = $&quad_vce"
  echo "{$corner}_quad_vbc_v = $&quad_vbc"

  * LO BIAS FOR ZERO Q1 VCB
  dc vlo 2.3 3.0 1m
  let q1_vcb = v(qe) - v(base)
  let quad_vce = v(out) - v(qe)
  let quad_vbc = v(lo) - v(out)
  meas dc lo_needed when q1_vcb=0 cross=1
  meas dc vce_needed find quad_vce when q1_vcb=0 cross=1
  meas dc vbc_needed find quad_vbc when q1_vcb=0 cross=1
  let headroom = v(vcc)[0] - lo_needed
  echo "{$corner}_lo_bias_needed_v = $&lo_needed"
  echo "{$corner}_lo_bias_headroom_v = $&headroom"
  echo "{$corner}_quad_vce_at_needed_v = $&vce_needed"
  echo "{$corner}_quad_vbc_at_needed_v = $&vbc_needed"
end
.endc
.end
