* pair_npn with two units on side A and one on side B, for the offset bench's hand check
.subckt pair_npn CA CB BA BB E SUB
XA_1 CA BA E SUB npn13G2 Nx=1
XA_2 CA BA E SUB npn13G2 Nx=1
XB_1 CB BB E SUB npn13G2 Nx=1
.ends pair_npn
