* device_qb, written by pismo from the generator's parameters, not from the layout
.subckt device_qb C E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XQ_1 C C E_ARRAY SUB npn13G2 Nx=1
XQ_2 C C E_ARRAY SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
XRE1 E_ARRAY E SUB rppd w=2u l=1.47u
.ends device_qb
