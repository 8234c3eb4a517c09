* resistor_lo_bias, written by pismo from the generator's parameters, not from the layout
.subckt resistor_lo_bias PLUS MINUS SUB
XR1 PLUS MINUS SUB rppd w=2u l=15.205u
.ends resistor_lo_bias
