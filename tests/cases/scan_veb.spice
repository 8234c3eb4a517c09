* One npn13G2 on bench nets that the deck holds with sources.
.subckt micromixer VCC GND RF LOP LON IFP IFN PD
XQ VCC RF LOP GND npn13G2 Nx=1
.ends micromixer
