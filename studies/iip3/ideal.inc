* IDEAL EXPONENTIAL DEVICE
* Gummel-Poon with no resistances, no capacitances, no Early effect and a beta of 1e9,
* so the collector current is IS exp(VBE/VT) to within a part in 1e9.
* With no charge at all on the emitter, the transient step collapsed at 0.5 mA and g = 8
* (ngspice 45, timestep too small on Q1's emitter). A 0.1 aF emitter junction per unit
* lets it run and is 80 Mohm at 20 GHz.
.model ideal npn is=1e-17 bf=1e9 nf=1 br=1 vaf=0 var=0 rb=0 re=0 rc=0 cje=1e-16 cjc=0 cjs=0 tf=0 tr=0

.subckt signal c b e
Q1 c b e ideal 6
.ends signal

.subckt bias c b e
Q1 c b e ideal 2
.ends bias
