Micromixer power-down current

* BLOCK
Xdut vcc 0 rfpin lop lon ifp ifn pd micromixer
Vcc vcc 0 {vdd}
Vpd pd 0 {vdd}
.include $ROOT/benches/micromixer/start_nodes.inc

* RF PIN
Rrf rfpin 0 50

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
.include $ROOT/benches/micromixer/start_off.inc

* POWER-DOWN POINT
* The operating point runs alone first, at the configuration's reltol, before the form's transient.
op
option reltol=$&transient_reltol
tran $&powerdown_step 20n 0 $&powerdown_step

* CURRENT FROM VCC AND PD
* ngspice counts a source's current from its plus node through the source, so both read negative.
* The window holds 190 LO periods of 1/19 ns, over which the displacement current of the LO couplers
* and junction capacitances averages out. It opens 10 ns after the LO starts, five times the 2 ns in
* which a 1 pF LO coupler charges through its 2 kohm bias resistor.
let drawn_ua = -(i(vcc) + i(vpd)) * 1e6
meas tran ipd_ua avg drawn_ua from=10n to=20n
.endc

.end
