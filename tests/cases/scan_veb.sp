Reverse VEB of one npn13G2 at a hand-set operating point

Xdut vcc 0 rfpin lop lon ifp ifn pd micromixer
Vcollector vcc 0 1
Vbase rfpin 0 0
Vemitter lop 0 0.7

* The remaining bench nets only need a path to ground to exist as vectors.
Rlon lon 0 1k
Rifp ifp 0 1k
Rifn ifn 0 1k
Rpd pd 0 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
.include scan.inc
save v(ifp) v(ifn) v(rfpin) v(pd) $scan
tran 10p 200p
wrdata scan_veb.txt v(ifp) v(ifn) v(rfpin) v(pd) $scan
.endc

.end
