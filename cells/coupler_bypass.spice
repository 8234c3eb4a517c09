* coupler_bypass, written by pismo from the generator's parameters, not from the layout
.subckt coupler_bypass PLUS MINUS SUB
XC1 PLUS MINUS cap_cmim w=25.765u l=25.765u
.ends coupler_bypass
