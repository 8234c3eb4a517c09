Micromixer start-up from the supply

* TIMING
* The control section sets the ramp, the settling time and the supply's start for each run.
* settled = 1 starts the supply at vdd and turns the ramp into the settled run.
* The PWL corner at tones_start puts a time point where the tones begin.
.param ramp = 1n
.param settle = 1n
.param settled = 0
.param tones_start = {ramp + settle}

* BLOCK
Xdut vcc 0 rfpin lop lon ifp ifn pd micromixer
.include $ROOT/benches/micromixer/start_nodes.inc
Vcc vcc 0 pwl(0 {settled * vdd} {ramp} {vdd} {tones_start} {vdd})
Vpd pd 0 0

* RF SOURCE
* One tone at -25 dBm available from 50 ohm, 35.57 mV into the open circuit.
Vtone rf 0 dc 0 sin(0 35.5656m 20.0g {tones_start})
Rrf rf rfpin 50

* LO SOURCE
* -6 dBm available from 2 x 50 ohm, 0.448 V differential into the open circuit.
Vlop lopsource 0 dc 0 sin(0 224.138m 19.0g {tones_start})
Vlon lonsource 0 dc 0 sin(0 -224.138m 19.0g {tones_start})
Rlop lopsource lop 50
Rlon lonsource lon 50

* IF LOAD
Rif ifp ifn 2k
Cifp ifp 0 100f
Cifn ifn 0 100f

* STEP PACING
* A 10.25 GHz sine into 1 pF, apart from the block, holds the time step near 1 ps once the tones run.
* Without it, a block that draws little charge from the tones lets ngspice step 1 ns at a time, and
* 1 ns holds whole periods of every tone, so each sample lands on the same phase. 10.25 GHz lies off
* the tones' 100 MHz grid.
Vpace pace 0 dc 0 sin(0 1 10.25g {tones_start})
Rpace pace paced 50
Cpace paced 0 1p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
.include $ROOT/benches/micromixer/scan.inc

* RUN TIMES
* The tones start 50 ns after the ramp, the wake-up row's limit, and run 5 ns before the last 10 ns
* that the post script measures. The ramps are written whole for the device scan. The settled run's
* file begins 50 ps before its window to give the resampling a point on either side.
let settle = 50n
let lead = 5n
let window = 10n
alterparam settle = $&settle

* The ramps start from the operating point with VCC at 0 V, where every node of the block sits at
* 0 V. Started with uic instead, the first time point failed at fast_cold. The 1 ns step limit lets the
* slow ramp and the settled run take long steps, and the truncation error control takes the steps down
* to about 1 ps once the tones start, so the written points are not uniform. Each run saves its
* vectors after its reset, since a device current saved before the reset is written as one value at
* every time point.

* The fast ramp steps at most 3 ps, since with 1 ns its scan missed Q1's peak between time points.
* Only the fast ramp takes the form's reltol. The slow ramp stopped on a time step too small at
* slow_hot with the CI form's.

* SLOW RAMP
let ramp = 10u
alterparam ramp = $&ramp
reset
save v(ifp) v(ifn) v(rfpin) v(pd) $scan
let stop = ramp + settle + lead + window
.include $ROOT/benches/micromixer/start_off.inc
tran 1p $&stop 0 1n
wrdata startup_slow.txt v(ifp) v(ifn) v(rfpin) v(pd) $scan
destroy all

* FAST RAMP
let ramp = 100n
alterparam ramp = $&ramp
reset
save v(ifp) v(ifn) v(rfpin) v(pd) $scan
let stop = ramp + settle + lead + window
.include $ROOT/benches/micromixer/start_off.inc
option reltol=$&transient_reltol
tran 1p $&stop 0 3p
wrdata startup_fast.txt v(ifp) v(ifn) v(rfpin) v(pd) $scan
destroy all

* SETTLED
alterparam settled = 1
reset
save v(ifp) v(ifn) v(rfpin)
let save = stop - window - 50p
.include $ROOT/benches/micromixer/start_off.inc
tran 1p $&stop $&save 1n
wrdata startup_settled.txt v(ifp) v(ifn) v(rfpin)
.endc

.end
