* coupler_lo, written by pismo from the generator's parameters, not from the layout
.subckt coupler_lo PLUS MINUS SUB
XC1 MINUS PLUS cap_cmim w=25.765u l=25.765u
.ends coupler_lo
