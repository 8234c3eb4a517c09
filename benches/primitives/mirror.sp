npn13G2 and MOS mirror ratio

* SUPPLY
Vcc vcc 0 {vdd}

* HBT MIRROR
* 1 mA from VCC into IN with OUT held at 1.0 V, as the micromixer's loop sees it.
Xhbt hbt_in hbt_out 0 0 mirror_hbt
Ihbt_in vcc hbt_in dc 1m
Vhbt_out hbt_out 0 dc 1.0

* MOS MIRROR
* 100 uA from VCC into IN with OUT held at 0.6 V, as the micromixer's bias uses it.
Xmos mos_in mos_out 0 mirror_mos
Imos_in vcc mos_in dc 100u
Vmos_out mos_out 0 dc 0.6

.control
op
let hbt_error_pct = 100 * abs(-i(vhbt_out) / 1m - 1)
print hbt_error_pct
let mos_error_pct = 100 * abs(-i(vmos_out) / 100u - 1)
print mos_error_pct
.endc

.end
