* mirror_mos_pmos7, written by pismo from the generator's parameters, not from the layout
.subckt mirror_mos_pmos7 IN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 S
XDUMMY_1 S S S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XIN_1 IN IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT2_1 OUT2 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT3_1 OUT3 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT1_1 OUT1 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XIN_2 IN IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT4_1 OUT4 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT5_1 OUT5 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XIN_3 IN IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT2_2 OUT2 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT3_2 OUT3 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XIN_4 IN IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT6_1 OUT6 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT1_2 OUT1 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT4_2 OUT4 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XIN_5 IN IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT7_1 OUT7 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT2_3 OUT2 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT3_3 OUT3 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XIN_6 IN IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XIN_7 IN IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT1_3 OUT1 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT4_3 OUT4 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT2_4 OUT2 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT3_4 OUT3 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XIN_8 IN IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT1_4 OUT1 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT5_2 OUT5 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT6_2 OUT6 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XIN_9 IN IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT3_5 OUT3 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT2_5 OUT2 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT4_4 OUT4 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT1_5 OUT1 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XIN_10 IN IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XIN_11 IN IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT3_6 OUT3 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT2_6 OUT2 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT7_2 OUT7 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XIN_12 IN IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT4_5 OUT4 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT1_6 OUT1 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT6_3 OUT6 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XIN_13 IN IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT3_7 OUT3 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT2_7 OUT2 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XIN_14 IN IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT5_3 OUT5 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT4_6 OUT4 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XIN_15 IN IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT1_7 OUT1 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT3_8 OUT3 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XOUT2_8 OUT2 IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XIN_16 IN IN S S sg13_lv_pmos w=0.745u l=2.01u ng=1
XDUMMY_2 S S S S sg13_lv_pmos w=0.745u l=2.01u ng=1
.ends mirror_mos_pmos7
