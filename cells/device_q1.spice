* device_q1, written by pismo from the generator's parameters, not from the layout
.subckt device_q1 C B E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XQ_1 C B E_ARRAY SUB npn13G2 Nx=1
XQ_2 C B E_ARRAY SUB npn13G2 Nx=1
XQ_3 C B E_ARRAY SUB npn13G2 Nx=1
XQ_4 C B E_ARRAY SUB npn13G2 Nx=1
XQ_5 C B E_ARRAY SUB npn13G2 Nx=1
XQ_6 C B E_ARRAY SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
XRE1 E_ARRAY E SUB rppd w=2u l=0.89u
XRE2 E_ARRAY E SUB rppd w=2u l=0.89u
.ends device_q1
