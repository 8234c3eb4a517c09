* mirror_sense, written by pismo from the generator's parameters, not from the layout
.subckt mirror_sense IN OUT E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XOUT_1 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_1 IN IN E_IN SUB npn13G2 Nx=1
XOUT_2 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_2 IN IN E_IN SUB npn13G2 Nx=1
XOUT_3 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_3 IN IN E_IN SUB npn13G2 Nx=1
XOUT_4 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_4 IN IN E_IN SUB npn13G2 Nx=1
XOUT_5 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_5 IN IN E_IN SUB npn13G2 Nx=1
XOUT_6 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_6 IN IN E_IN SUB npn13G2 Nx=1
XOUT_7 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_7 IN IN E_IN SUB npn13G2 Nx=1
XOUT_8 OUT IN E_OUT SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
XRIN1 E_IN E SUB rppd w=2u l=10.685u
XROUT1 E_OUT E SUB rppd w=2u l=9.315u
.ends mirror_sense
