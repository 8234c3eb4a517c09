rppd resistor value at tt

* TARGET
* The value asked of the generator for resistor_rppd in pismo/catalog.py.
.param rppd_target = 330
.csparam target_ohms = {rppd_target}

* CELL AND SOURCES
Xdut plus minus 0 resistor_rppd
Vdrive plus 0 dc 10m
Vhold minus 0 dc 0

.control
op
let rppd_ohms = (v(plus) - v(minus)) / i(vhold)
let rppd_error_pct = 100 * abs(rppd_ohms / target_ohms - 1)
print rppd_ohms rppd_error_pct
.endc

.end
