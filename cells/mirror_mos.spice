* mirror_mos, written by pismo from the generator's parameters, not from the layout
.subckt mirror_mos IN OUT S
XDUMMY_1 S S S S sg13_lv_nmos w=6u l=3u ng=1
XIN_1 IN IN S S sg13_lv_nmos w=6u l=3u ng=1
XOUT_1 OUT IN S S sg13_lv_nmos w=6u l=3u ng=1
XIN_2 IN IN S S sg13_lv_nmos w=6u l=3u ng=1
XOUT_2 OUT IN S S sg13_lv_nmos w=6u l=3u ng=1
XOUT_3 OUT IN S S sg13_lv_nmos w=6u l=3u ng=1
XIN_3 IN IN S S sg13_lv_nmos w=6u l=3u ng=1
XOUT_4 OUT IN S S sg13_lv_nmos w=6u l=3u ng=1
XIN_4 IN IN S S sg13_lv_nmos w=6u l=3u ng=1
XDUMMY_2 S S S S sg13_lv_nmos w=6u l=3u ng=1
.ends mirror_mos
