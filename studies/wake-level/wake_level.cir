Wake level against the quad's collector-emitter voltage

.include corner.inc
.include ../../blocks/micromixer/micromixer.spice
.include running.inc

* RF STAGE AND QUAD
* Ideal sources set VLO, VCAS and Q1's base, and the LO is off.
Vlo vlo 0 {vlo_running}
Vcas vcas 0 {vcas_running}
Vbase base 0 1.5
Vcc vcc 0 {supply}
Xq1 eb base a 0 device_q1
Xq3q2 a c2 0 0 mirror_q3q2
Xqc2 ea vcas c2 0 device_qc2
Xquad ifp ifn lobp lobn ea eb 0 vcc quad_npn
Xbiasp vlo lobp 0 resistor_lo_bias
Xbiasn vlo lobn 0 resistor_lo_bias
Xloadp vcc ifp 0 resistor_rppd
Xloadn vcc ifn 0 resistor_rppd

.control
save all @q.xq1.xq_1.qnpn13g2[ic] @q.xquad.xc_1.qnpn13g2[ic]
op
let running = v(vlo)

* Each VLO is swept over Q1's base. A figure counts where Q1 carries more than 10 uA a unit.
foreach offset 0 0.45
  let level = running - $offset
  alter vlo dc = $&level
  dc vbase 0.8 2.0 0.002
  let counted = @q.xq1.xq_1.qnpn13g2[ic] gt 10u
  let quad = (v(ifp) - v(eb)) * counted
  let signal = (v(eb) - v(xq1.e_array)) * counted
  let quad_max = vecmax(quad)
  let signal_max = vecmax(signal)
  echo "offset_$offset quad_vce_max = $&quad_max"
  echo "offset_$offset q1_vce_max = $&signal_max"
  destroy dc1
end
.endc

.end
