Micromixer RF stage, two tones from a source resistance
.include point.inc

* COLLECTORS
* Ammeters in each output collector. The control block sets each collector voltage from
* the operating point, Q1's 0.1 V above its base and Q2's 0.2 V above its base.
Vcollector1 top1 0 2.0
Vcollector2 top2 0 1.2
Vq1 top1 c1 0
Vq2 top2 c2 0

* RF STAGE
Xq1 c1 base e1 signal
Re1 e1 a {degeneration}
Xq3 a a e3 signal
Re3 e3 0 {degeneration}
Xq2 c2 a e2 signal
Re2 e2 0 {degeneration}

* TRANSLINEAR LOOP
* Bias devices of a third of the signal area, with three times the degeneration, fed with Iq/3.
Iz top1 base {quiescent/3}
Xqb1 base base eb1 bias
Reb1 eb1 middle {3*degeneration}
Xqb2 middle middle eb2 bias
Reb2 eb2 0 {3*degeneration}
Cbypass base 0 1n

* SOURCE
* 10 pF is 0.8 ohm at the tones and settles in about 1 ns. With 100 pF the coupler's charge
* from the tones' start still decayed through the window, and its skirt around each tone sat
* only 30 dB under the products and moved them by 0.15 dB.
Vtone1 s1 0 dc 0 sin(0 {amplitude} {tone1})
Vtone2 s2 s1 dc 0 sin(0 {amplitude} {tone2})
Rsource s2 p {source}
Ccoupler p a 10p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let collector1 = v(base) + 0.1
let collector2 = v(a) + 0.2
alter vcollector1 dc = collector1
alter vcollector2 dc = collector2
op
print v(base) v(a) i(vq1) i(vq2) > operating.txt

tran 0.25p 15n 5n 0.25p
linearize i(vq1) i(vq2)
wrdata twotone.txt i(vq1) i(vq2)
.endc
.end
