* resistor_rppd, written by pismo from the generator's parameters, not from the layout
.subckt resistor_rppd PLUS MINUS SUB
XR1 PLUS MINUS SUB rppd w=2u l=2.285u
.ends resistor_rppd
