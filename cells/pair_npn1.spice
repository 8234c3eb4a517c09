* pair_npn1, written by pismo from the generator's parameters, not from the layout
.subckt pair_npn1 CA CB BA BB E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XA_1 CA BA E SUB npn13G2 Nx=1
XB_1 CB BB E SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
.ends pair_npn1
