* KIT DEVICE
* Arrays of the kit's npn13G2 unit (Nx = 1), six for a signal device and two for a bias device.
.lib cornerHBT.lib hbt_typ

.subckt signal c b e
X1 c b e 0 npn13G2 Nx=1
X2 c b e 0 npn13G2 Nx=1
X3 c b e 0 npn13G2 Nx=1
X4 c b e 0 npn13G2 Nx=1
X5 c b e 0 npn13G2 Nx=1
X6 c b e 0 npn13G2 Nx=1
.ends signal

.subckt bias c b e
X1 c b e 0 npn13G2 Nx=1
X2 c b e 0 npn13G2 Nx=1
.ends bias
