Gilbert RF stage, two tones from a differential source resistance
.include point.inc

* COLLECTORS
* Ammeters in each output collector, held at the bases' bias.
Vcollector top 0 1.2
Vq1 top c1 0
Vq2 top c2 0

* DIFFERENTIAL PAIR
Xq1 c1 b1 e1 signal
Re1 e1 tail {degeneration}
Xq2 c2 b2 e2 signal
Re2 e2 tail {degeneration}
Itail tail 0 {2*quiescent}

* SOURCE
* Each half carries half of each tone and half of the source resistance.
Vbias middle 0 1.2
Vtone1p s1p middle dc 0 sin(0 {amplitude/2} {tone1})
Vtone2p s2p s1p dc 0 sin(0 {amplitude/2} {tone2})
Vtone1n s1n middle dc 0 sin(0 {-amplitude/2} {tone1})
Vtone2n s2n s1n dc 0 sin(0 {-amplitude/2} {tone2})
Rsourcep s2p b1 {source/2}
Rsourcen s2n b2 {source/2}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

op
print v(tail) i(vq1) i(vq2) > operating.txt

tran 0.25p 15n 5n 0.25p
linearize i(vq1) i(vq2)
wrdata twotone.txt i(vq1) i(vq2)
.endc
.end
