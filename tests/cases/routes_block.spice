* routes_block, a hand-made extracted netlist with two coupling capacitors written in either order
.subckt routes_block OUTP OUTN VCC GND
X0 OUTP VCC GND rppd l=15.48u w=0.5u b=0
X1 OUTN VCC GND rppd l=15.48u w=0.5u b=0
Cw0 OUTP OUTN 2.5e-15
Cw1 OUTN OUTP 1.25f
Cw2 OUTP GND 4e-15
Cw3 OUTN VCC 3e-15
.ends routes_block
