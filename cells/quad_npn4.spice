* quad_npn4, written by pismo from the generator's parameters, not from the layout
.subckt quad_npn4 CP CN BP BN EA EB SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XA_1 CP BP EA SUB npn13G2 Nx=1
XB_1 CN BN EA SUB npn13G2 Nx=1
XC_1 CP BN EB SUB npn13G2 Nx=1
XD_1 CN BP EB SUB npn13G2 Nx=1
XA_2 CP BP EA SUB npn13G2 Nx=1
XB_2 CN BN EA SUB npn13G2 Nx=1
XC_2 CP BN EB SUB npn13G2 Nx=1
XD_2 CN BP EB SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
XDUMMY3 SUB SUB SUB SUB npn13G2 Nx=1
XD_3 CN BP EB SUB npn13G2 Nx=1
XC_3 CP BN EB SUB npn13G2 Nx=1
XB_3 CN BN EA SUB npn13G2 Nx=1
XA_3 CP BP EA SUB npn13G2 Nx=1
XD_4 CN BP EB SUB npn13G2 Nx=1
XC_4 CP BN EB SUB npn13G2 Nx=1
XB_4 CN BN EA SUB npn13G2 Nx=1
XA_4 CP BP EA SUB npn13G2 Nx=1
XDUMMY4 SUB SUB SUB SUB npn13G2 Nx=1
.ends quad_npn4
