* resistor_lo_offset, written by pismo from the generator's parameters, not from the layout
.subckt resistor_lo_offset PLUS MINUS SUB
XR1 PLUS MINUS SUB rppd w=2u l=7.87u
.ends resistor_lo_offset
