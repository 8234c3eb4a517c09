* mirror_mos_narrow, written by pismo from the generator's parameters, not from the layout
.subckt mirror_mos_narrow IN OUT S
XDUMMY_1 S S S S sg13_lv_nmos w=0.745u l=1u ng=1
XIN_1 IN IN S S sg13_lv_nmos w=0.745u l=1u ng=1
XOUT_1 OUT IN S S sg13_lv_nmos w=0.745u l=1u ng=1
XDUMMY_2 S S S S sg13_lv_nmos w=0.745u l=1u ng=1
.ends mirror_mos_narrow
