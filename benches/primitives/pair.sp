npn13G2 pair input offset

* SUPPLY
Vcc vcc 0 {vdd}

* PAIR
* Each collector takes exactly 0.5 mA from VCC. A unity follower sets each base 0.18 V under its
* own collector and supplies the base current, so both collector currents are equal, both collectors
* sit near 1.0 V, and the bases differ by the input offset.
Xpair ca cb ba bb 0 0 pair_npn
Ia vcc ca dc 0.5m
Ib vcc cb dc 0.5m
Ea follow_a 0 ca 0 1
Eb follow_b 0 cb 0 1
Va follow_a ba dc 0.18
Vb follow_b bb dc 0.18

.control
op
let offset_mv = 1e3 * (v(ba) - v(bb))
print offset_mv
.endc

.end
