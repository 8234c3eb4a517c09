Routed pair and loads, DC operating point

* SUPPLY
Vcc vcc 0 {vdd}

* BLOCK
* 150 uA into the tail mirror, and both bases 1.0 V under VCC, which keeps the pair's collectors
* above their bases and every collector-emitter voltage near 1.3 V at 3.0 V and 3.3 V.
Xdut inp inn outp outn iref vcc 0 routed_pair_load
Iref vcc iref dc 150u
Vinp vcc inp dc 1.0
Vinn vcc inn dc 1.0

.control
op
* The supply feeds the loads, the reference and both bases, so the tail carries all of it but the reference.
let vcm_v = (v(outp) + v(outn)) / 2
let itail_ua = 1e6 * (-i(vcc) - 150u)
print vcm_v itail_ua
.endc

.end
