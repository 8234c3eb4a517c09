* Two npn13G2 groups on one emitter, a dummy, and one MOS of each class.
.subckt micromixer VCC GND RF LOP LON IFP IFN PD
XQA IFP BASEA EMITTER GND npn13G2 Nx=1
XQB IFN BASEB EMITTER GND npn13G2 Nx=2
XDUMMY GND GND GND GND npn13G2 Nx=1
XSWITCH EMITTER PD GND GND sg13_hv_nmos w=1u l=0.45u ng=1
XCORE BASEA BASEB EMITTER GND sg13_lv_nmos w=1u l=0.13u ng=1
XLOAD VCC BASEA GND rppd w=1u l=1u
XCOUPLER RF BASEB cap_cmim w=10u l=10u
.ends micromixer
