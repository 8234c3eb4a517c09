cap_cmim coupler value at tt

* TARGET
* The value asked of the generator for coupler_cmim in pismo/catalog.py.
.param cmim_target = 2p
.csparam target_farads = {cmim_target}

* CELL AND SOURCES
* We hold MINUS at AC ground and read the coupling from the current of Vhold alone.
* A bottom plate on MINUS then has no AC across its parasitic to the substrate, and one on PLUS is fed by Vdrive.
Xdut plus minus 0 coupler_cmim
Vdrive plus 0 dc 0 ac 1
Vhold minus 0 dc 0

.control
ac lin 1 100meg 100meg
let cmim_coupling_ff = 1e15 * abs(imag(i(vhold))) / (2 * pi * 100e6)
let cmim_error_pct = 100 * abs(1e-15 * cmim_coupling_ff / target_farads - 1)
print cmim_coupling_ff cmim_error_pct
.endc

.end
