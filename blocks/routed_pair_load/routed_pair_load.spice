* routed_pair_load: an npn13G2 pair on an HBT mirror tail with two rppd loads, written by hand from the circuit
.subckt routed_pair_load INP INN OUTP OUTN IREF VCC GND
Xpair OUTP OUTN INP INN TAIL GND pair_npn
Xtail IREF TAIL GND GND mirror_hbt
Xload_p VCC OUTP GND resistor_load
Xload_n VCC OUTN GND resistor_load
.ends routed_pair_load
