* hand-written extracted netlist for the wiring measurement
.subckt small A B SUB
XQ1 A B SUB SUB npn13g2 nx=1
C1 A B 1e-15
C2 A SUB 2.5f
C3 B SUB 500a
C4 A A 7e-15
.ends small
