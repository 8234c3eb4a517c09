* coupler_cmim, written by pismo from the generator's parameters, not from the layout
.subckt coupler_cmim PLUS MINUS SUB
XC1 MINUS PLUS cap_cmim w=36.46u l=36.46u
.ends coupler_cmim
