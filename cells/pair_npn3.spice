* pair_npn3, written by pismo from the generator's parameters, not from the layout
.subckt pair_npn3 CA CB BA BB E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XA_1 CA BA E SUB npn13G2 Nx=1
XB_1 CB BB E SUB npn13G2 Nx=1
XA_2 CA BA E SUB npn13G2 Nx=1
XB_2 CB BB E SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
XDUMMY3 SUB SUB SUB SUB npn13G2 Nx=1
XB_3 CB BB E SUB npn13G2 Nx=1
XDUMMY4 SUB SUB SUB SUB npn13G2 Nx=1
XA_3 CA BA E SUB npn13G2 Nx=1
XDUMMY5 SUB SUB SUB SUB npn13G2 Nx=1
XDUMMY6 SUB SUB SUB SUB npn13G2 Nx=1
.ends pair_npn3
