* hand-written extracted netlist of a pair for the wiring report
.subckt pair CA CB BA BB E SUB
XQ1 CA BA E SUB npn13g2 nx=1
XQ2 CB BB E SUB npn13g2 nx=1
C1 CA CB 2f
C2 CA SUB 4f
C3 CB SUB 3f
C4 BA BB 1f
C5 BA SUB 2f
C6 BB SUB 2f
C7 E SUB 1.5f
.ends pair
