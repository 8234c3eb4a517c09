* resistor_sense, written by pismo from the generator's parameters, not from the layout
.subckt resistor_sense PLUS MINUS SUB
XR1 PLUS MINUS SUB rppd w=0.5u l=35.96u
.ends resistor_sense
