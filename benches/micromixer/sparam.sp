Micromixer RF port reflection

* BLOCK
Xdut vcc 0 rfpin lop lon ifp ifn pd micromixer
Vcc vcc 0 {vdd}
Vpd pd 0 0
.include $ROOT/benches/micromixer/start_nodes.inc

* PORTS
* The RF port is driven from 50 ohm. The LO pins rest at their bias behind their 50 ohm sources.
Vrf rfsource 0 dc 0 ac 1
Rrf rfsource rfpin 50
Rlop lop 0 50
Rlon lon 0 50
Rif ifp ifn 2k
Cifp ifp 0 100f
Cifn ifn 0 100f

.control
.include $ROOT/benches/micromixer/start_off.inc

* RUNNING POINT
* benches/micromixer/start.py writes start_nodes.inc from this file.
op
print all > running_point.txt

ac lin 21 19.5g 20.5g
let port = v(rfpin)/((v(rfsource) - v(rfpin))/50)
let reflection = 20*log10(abs((port - 50)/(port + 50)))
let s11_db = vecmax(reflection)
let rf_port_real_ohm = real(port[10])
let rf_port_imag_ohm = imag(port[10])
print s11_db rf_port_real_ohm rf_port_imag_ohm
.endc

.end
