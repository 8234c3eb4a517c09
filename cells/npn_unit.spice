* npn_unit, written by pismo from the generator's parameters, not from the layout
.subckt npn_unit C B E SUB
XQ_1 C B E SUB npn13G2 Nx=1
.ends npn_unit
