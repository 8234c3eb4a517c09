* mirror_hbt, written by pismo from the generator's parameters, not from the layout
.subckt mirror_hbt IN OUT E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XOUT_1 OUT IN E SUB npn13G2 Nx=1
XIN_1 IN IN E SUB npn13G2 Nx=1
XOUT_2 OUT IN E SUB npn13G2 Nx=1
XIN_2 IN IN E SUB npn13G2 Nx=1
XOUT_3 OUT IN E SUB npn13G2 Nx=1
XIN_3 IN IN E SUB npn13G2 Nx=1
XIN_4 IN IN E SUB npn13G2 Nx=1
XOUT_4 OUT IN E SUB npn13G2 Nx=1
XIN_5 IN IN E SUB npn13G2 Nx=1
XOUT_5 OUT IN E SUB npn13G2 Nx=1
XIN_6 IN IN E SUB npn13G2 Nx=1
XOUT_6 OUT IN E SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
.ends mirror_hbt
