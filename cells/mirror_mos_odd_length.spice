* mirror_mos_odd_length, written by pismo from the generator's parameters, not from the layout
.subckt mirror_mos_odd_length IN OUT1 S
XDUMMY_1 S S S S sg13_lv_nmos w=1u l=1.005u ng=1
XIN_1 IN IN S S sg13_lv_nmos w=1u l=1.005u ng=1
XOUT1_1 OUT1 IN S S sg13_lv_nmos w=1u l=1.005u ng=1
XIN_2 IN IN S S sg13_lv_nmos w=1u l=1.005u ng=1
XDUMMY_2 S S S S sg13_lv_nmos w=1u l=1.005u ng=1
.ends mirror_mos_odd_length
