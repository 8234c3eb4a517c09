.subckt micromixer VCC GND RF LOP LON IFP IFN PD
XQ1 IFP RF GND GND npn13G2 Nx=1
Xcells IFN LOP GND cells
.ends micromixer

.subckt cells C B E
XQ2 C B E GND nokit_npn Nx=1
.ends cells
