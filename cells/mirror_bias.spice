* mirror_bias, written by pismo from the generator's parameters, not from the layout
.subckt mirror_bias IN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 S
XDUMMY_1 S S S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_1 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_1 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_2 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_2 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT4_1 OUT4 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_3 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_3 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_4 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_4 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT5_1 OUT5 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_5 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_5 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_6 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_6 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_7 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_7 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_8 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_8 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT2_1 OUT2 IN S S sg13_hv_pmos w=10u l=1u ng=1
XIN_1 IN IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT1_1 OUT1 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT7_1 OUT7 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_9 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_9 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_10 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_10 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_11 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_11 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_12 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_12 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT5_2 OUT5 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_13 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_13 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_14 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_14 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT4_2 OUT4 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_15 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_15 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_16 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_16 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XDUMMY_2 S S S S sg13_hv_pmos w=10u l=1u ng=1
.ends mirror_bias
