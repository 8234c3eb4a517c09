* mirror_sink, written by pismo from the generator's parameters, not from the layout
.subckt mirror_sink IN OUT S
XDUMMY_1 S S S S sg13_lv_nmos w=2u l=2u ng=1
XIN_1 IN IN S S sg13_lv_nmos w=2u l=2u ng=1
XOUT_1 OUT IN S S sg13_lv_nmos w=2u l=2u ng=1
XIN_2 IN IN S S sg13_lv_nmos w=2u l=2u ng=1
XOUT_2 OUT IN S S sg13_lv_nmos w=2u l=2u ng=1
XOUT_3 OUT IN S S sg13_lv_nmos w=2u l=2u ng=1
XIN_3 IN IN S S sg13_lv_nmos w=2u l=2u ng=1
XDUMMY_2 S S S S sg13_lv_nmos w=2u l=2u ng=1
.ends mirror_sink
