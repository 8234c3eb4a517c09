Precharge margin against a hand-set node A
.lib MODELS/models/cornerHBT.lib hbt_typ
.lib MODELS/models/cornerRES.lib res_typ
.include MIRROR

* NODE A AND THE WINDOW
* Node A stands at 0.55 V, and the window opens at 2 ns and closes at 6 ns after the PD fall at 1 ns.
.subckt window
Va A 0 0.55
Vprecharging PRECHARGING 0 pwl(0 0 3n 0 3.1n 2.3 7n 2.3 7.1n 0)
.ends window
Xdut window

* Q3 CONDUCTION LEVEL
Xq3_copy q3_on vcc 0 0 mirror_q3q2
Iq3_on vcc q3_on 6u
Vcc vcc 0 3.3

.control
pre_osdi MODELS/osdi/r3_cmc.osdi
op
print v(q3_on)
tran 10p 10n
set wr_singlescale
set wr_vecnames
wrdata margin.txt v(xdut.a) v(xdut.precharging) v(q3_on)
.endc

.end
