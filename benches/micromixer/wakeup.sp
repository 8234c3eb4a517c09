Micromixer wake-up from power-down and power-down entry

* TIMING
* PD falls at pd_fall and rises again at pd_rise, both with 100 ps edges. settled = 1 holds PD low
* throughout, for the run that starts from the operating point.
.param pd_fall = 5n
.param pd_rise = 95n
.param settled = 0
.param pd_high = {vdd * (1 - settled)}

* BLOCK
Xdut vcc 0 rfpin lop lon ifp ifn pd micromixer
.include $ROOT/benches/micromixer/start_nodes.inc
Vcc vcc 0 {vdd}
Vpd pd 0 pwl(0 {pd_high} {pd_fall} {pd_high} {pd_fall + 100p} 0 {pd_rise} 0 {pd_rise + 100p} {pd_high})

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

* Q3 CONDUCTION LEVEL
* A copy of the Q3 and Q2 mirror takes 1 uA into each of Q3's six units, so v(q3_on) is the level on
* node A where Q3 conducts, at the corner's process and temperature.
Xq3_copy q3_on vcc 0 0 mirror_q3q2
Iq3_on vcc q3_on 6u
.nodeset v(q3_on)=0.7

* STEP PACING
* A 10.25 GHz sine into 1 pF, apart from the block, holds the time step near 1 ps in the long form while
* the block is powered down and draws little charge from the tones. The 3 ps step limit holds the CI form.
Vpace pace 0 dc 0 sin(0 1 10.25g 0)
Rpace pace paced 50
Cpace paced 0 1p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
.include $ROOT/benches/micromixer/scan.inc

* SETTLED
* The settled run goes first. After the wake run and a reset, its operating point with PD low failed at
* fast_hot and slow_hot. Run first, it converged at fast_hot.
alterparam settled = 1
reset
save v(ifp) v(ifn) v(rfpin)
.include $ROOT/benches/micromixer/start_off.inc
.include $ROOT/benches/micromixer/copy_off.inc
option reltol=$&transient_reltol
tran 1p 20n 0 3p
wrdata wakeup_settled.txt v(ifp) v(ifn) v(rfpin)
destroy all

* WAKE-UP AND ENTRY
* The run starts from the DC power-down point and goes on after PD rises until every base is back.
alterparam settled = 0
reset
save v(ifp) v(ifn) v(rfpin) v(pd) v(q3_on) $scan
let stop = 190n
.include $ROOT/benches/micromixer/start_off.inc
.include $ROOT/benches/micromixer/copy_off.inc
option reltol=$&transient_reltol
tran 1p $&stop 0 3p
wrdata wakeup.txt v(ifp) v(ifn) v(rfpin) v(pd) v(q3_on) $scan
.endc

.end
