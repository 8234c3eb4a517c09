* device_ptat_b, written by pismo from the generator's parameters, not from the layout
.subckt device_ptat_b C B E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XQ_1 C B E_ARRAY SUB npn13G2 Nx=1
XQ_2 C B E_ARRAY SUB npn13G2 Nx=1
XQ_3 C B E_ARRAY SUB npn13G2 Nx=1
XQ_4 C B E_ARRAY SUB npn13G2 Nx=1
XQ_5 C B E_ARRAY SUB npn13G2 Nx=1
XQ_6 C B E_ARRAY SUB npn13G2 Nx=1
XQ_7 C B E_ARRAY SUB npn13G2 Nx=1
XQ_8 C B E_ARRAY SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
XRE1 E_ARRAY E SUB rppd w=2u l=13.58u
.ends device_ptat_b
