Micromixer two-tone conversion

* BLOCK
Xdut vcc 0 rfpin lop lon ifp ifn pd micromixer
.include $ROOT/benches/micromixer/start_nodes.inc
Vcc vcc 0 {vdd}
Vpd pd 0 0

* RF SOURCE
* Two tones at -25 dBm available each from 50 ohm, 35.57 mV each into the open circuit.
Vtone1 rf1 0 dc 0 sin(0 35.5656m 20.0g)
Vtone2 rf2 rf1 dc 0 sin(0 35.5656m 20.1g)
Rrf rf2 rfmeter 50
Vrf rfmeter rfpin 0

* LO SOURCE
* -6 dBm available from 2 x 50 ohm, 0.448 V differential into the open circuit.
Vlop lopsource 0 dc 0 sin(0 224.138m 19.0g)
Vlon lonsource 0 dc 0 sin(0 -224.138m 19.0g)
Rlop lopsource lop 50
Rlon lonsource lon 50

* IF LOAD
Rif ifp ifn 2k
Cifp ifp 0 100f
Cifn ifn 0 100f

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
.include $ROOT/benches/micromixer/start_off.inc
tran $&twotone_step 15n 0 $&twotone_step

* DEVICE VOLTAGES
let vce_q1 = v(xdut.eb) - v(xdut.xq1.e_array)
let vce_q2 = v(xdut.c2) - v(xdut.xq3q2.e_out)
let vce_q3 = v(xdut.a) - v(xdut.xq3q2.e_in)
let vce_qc2 = v(xdut.ea) - v(xdut.c2)
let vce_q5 = v(ifp) - v(xdut.ea)
let vce_q6 = v(ifn) - v(xdut.ea)
let vce_q7 = v(ifp) - v(xdut.eb)
let vce_q8 = v(ifn) - v(xdut.eb)
let vce_qb1 = v(xdut.base) - v(xdut.xqb1.e_array)
let vce_qb2 = v(xdut.middle) - v(xdut.xqb2.e_array)
let vce_lo1 = v(xdut.vlo) - v(xdut.xbias.xlo1.e_array)
let vce_lo2 = v(xdut.vcas) - v(xdut.xbias.xlo2.e_array)
let vce_sense_in = v(xdut.xbias.lo2) - v(xdut.xbias.xlo_sense.e_in)
let vce_sense_out = v(xdut.xbias.sense_out) - v(xdut.xbias.xlo_sense.e_out)
let vce_ptat_a = v(xdut.xbias.qa)

* The PTAT core's eight-unit device sits about 2.1 V under its PMOS diode but carries 4 uA to 6 uA a
* unit, under the row's 10 uA, so it has no column here, where every column counts at any current.

linearize v(ifp) v(ifn) v(rfpin) i(vrf) i(vcc) v(lop) v(lon) vce_q1 vce_q2 vce_q3 vce_qc2 vce_q5 vce_q6 vce_q7 vce_q8 vce_qb1 vce_qb2 vce_lo1 vce_lo2 vce_sense_in vce_sense_out vce_ptat_a
wrdata twotone.txt v(ifp) v(ifn) v(rfpin) i(vrf) i(vcc) v(lop) v(lon) vce_q1 vce_q2 vce_q3 vce_qc2 vce_q5 vce_q6 vce_q7 vce_q8 vce_qb1 vce_qb2 vce_lo1 vce_lo2 vce_sense_in vce_sense_out vce_ptat_a
.endc

.end
