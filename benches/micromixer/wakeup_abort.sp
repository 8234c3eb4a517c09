Micromixer power-down 15 ns after wake-up

* TIMING
* PD falls at pd_fall and rises again 15 ns later, before the gain settles, both with 100 ps edges.
.param pd_fall = 5n
.param pd_rise = 20n

* BLOCK
Xdut vcc 0 rfpin lop lon ifp ifn pd micromixer
.include $ROOT/benches/micromixer/start_nodes.inc
Vcc vcc 0 {vdd}
Vpd pd 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 100p} 0 {pd_rise} 0 {pd_rise + 100p} {vdd})

* RF SOURCE
* One tone at -25 dBm available from 50 ohm, 35.57 mV into the open circuit.
Vtone rf 0 dc 0 sin(0 35.5656m 20.0g 0)
Rrf rf rfpin 50

* LO SOURCE
* -6 dBm available from 2 x 50 ohm, 0.448 V differential into the open circuit.
Vlop lopsource 0 dc 0 sin(0 224.138m 19.0g 0)
Vlon lonsource 0 dc 0 sin(0 -224.138m 19.0g 0)
Rlop lopsource lop 50
Rlon lonsource lon 50

* IF LOAD
Rif ifp ifn 2k
Cifp ifp 0 100f
Cifn ifn 0 100f

* STEP PACING
* A 10.25 GHz sine into 1 pF, apart from the block, holds the time step near 1 ps while the block is
* powered down and draws little charge from the tones.
Vpace pace 0 dc 0 sin(0 1 10.25g 0)
Rpace pace paced 50
Cpace paced 0 1p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
.include $ROOT/benches/micromixer/scan.inc
save v(ifp) v(ifn) v(rfpin) v(pd) $scan

* The run starts from the DC power-down point and goes on after PD rises until every base is back.
.include $ROOT/benches/micromixer/start_off.inc
option reltol=$&transient_reltol
tran 1p 100n 0 3p
wrdata wakeup.txt v(ifp) v(ifn) v(rfpin) v(pd) $scan
.endc

.end
