Capacitive dividers kicked past the rails

* SUPPLY AND EDGES
* Both edges take 100 ps from 1 ns. The large resistors set each node's rest level and hold it for
* milliseconds, far longer than the run.
Vcc vcc 0 3.3
Vrise rise 0 pwl(0 0 1n 0 1.1n 3.3)
Vfall fall 0 pwl(0 3.3 1n 3.3 1.1n 0)

* OVER VCC
Ckick_up rise up 1p
Cup up 0 2p
Rup up vcc 1g

* UNDER GROUND
Ckick_down fall down 0.5p
Cdown down 0 2p
Rdown down 0 1g

.control
tran 10p 5n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata divider.txt v(vcc) v(up) v(down)
.endc

.end
