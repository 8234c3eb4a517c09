* device_ptat_a, written by pismo from the generator's parameters, not from the layout
.subckt device_ptat_a C E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XQ_1 C C E SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
.ends device_ptat_a
