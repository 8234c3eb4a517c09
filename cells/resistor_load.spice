* resistor_load, written by pismo from the generator's parameters, not from the layout
.subckt resistor_load PLUS MINUS SUB
XR1 PLUS MINUS SUB rppd w=0.5u l=15.48u
.ends resistor_load
