* device_stack, written by pismo from the generator's parameters, not from the layout
.subckt device_stack C E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XQ_1 C C E_ARRAY SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
XRE1 E_ARRAY E SUB rppd w=2u l=10.685u
.ends device_stack
