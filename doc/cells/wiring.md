Written by `python -m pismo.measure.wiring` from the extracted netlists of `signoff run signoff/primitives.toml`.

| cell | port | wiring fF |
|---|---|---|
| coupler_bypass | PLUS | 5.75 |
| coupler_bypass | MINUS | 10.77 |
| coupler_bypass | SUB | 12.70 |
| coupler_cmim | PLUS | 18.35 |
| coupler_cmim | MINUS | 8.67 |
| coupler_cmim | SUB | 20.69 |
| coupler_lo | PLUS | 10.77 |
| coupler_lo | MINUS | 5.75 |
| coupler_lo | SUB | 12.70 |
| device_ptat_a | C | 16.54 |
| device_ptat_a | E | 6.14 |
| device_ptat_a | SUB | 20.23 |
| device_ptat_b | C | 31.21 |
| device_ptat_b | B | 27.50 |
| device_ptat_b | E | 1.07 |
| device_ptat_b | SUB | 72.69 |
| device_q1 | C | 24.57 |
| device_q1 | B | 21.85 |
| device_q1 | E | 1.97 |
| device_q1 | SUB | 56.91 |
| device_qb | C | 22.70 |
| device_qb | E | 1.00 |
| device_qb | SUB | 28.98 |
| device_qc2 | C | 24.59 |
| device_qc2 | B | 21.86 |
| device_qc2 | E | 14.62 |
| device_qc2 | SUB | 53.81 |
| device_stack | C | 16.46 |
| device_stack | E | 1.07 |
| device_stack | SUB | 24.83 |
| mirror_bias | IN | 108.67 |
| mirror_bias | OUT1 | 31.31 |
| mirror_bias | OUT2 | 31.36 |
| mirror_bias | OUT3 | 60.19 |
| mirror_bias | OUT4 | 33.14 |
| mirror_bias | OUT5 | 33.30 |
| mirror_bias | OUT6 | 64.14 |
| mirror_bias | OUT7 | 20.93 |
| mirror_bias | S | 149.18 |
| mirror_hbt | IN | 80.21 |
| mirror_hbt | OUT | 38.85 |
| mirror_hbt | E | 25.88 |
| mirror_hbt | SUB | 98.43 |
| mirror_mos | IN | 43.10 |
| mirror_mos | OUT | 13.56 |
| mirror_mos | S | 41.41 |
| mirror_mos_narrow | IN | 5.86 |
| mirror_mos_narrow | OUT | 2.68 |
| mirror_mos_narrow | S | 5.37 |
| mirror_mos_odd_length | IN | 7.65 |
| mirror_mos_odd_length | OUT1 | 3.16 |
| mirror_mos_odd_length | S | 6.96 |
| mirror_mos_pmos7 | IN | 116.25 |
| mirror_mos_pmos7 | OUT1 | 59.35 |
| mirror_mos_pmos7 | OUT2 | 60.32 |
| mirror_mos_pmos7 | OUT3 | 60.87 |
| mirror_mos_pmos7 | OUT4 | 59.87 |
| mirror_mos_pmos7 | OUT5 | 57.67 |
| mirror_mos_pmos7 | OUT6 | 58.02 |
| mirror_mos_pmos7 | OUT7 | 37.94 |
| mirror_mos_pmos7 | S | 130.75 |
| mirror_q3q2 | IN | 80.16 |
| mirror_q3q2 | OUT | 38.82 |
| mirror_q3q2 | E | 4.28 |
| mirror_q3q2 | SUB | 105.15 |
| mirror_sense | IN | 96.76 |
| mirror_sense | OUT | 47.90 |
| mirror_sense | E | 2.32 |
| mirror_sense | SUB | 127.92 |
| mirror_sink | IN | 18.98 |
| mirror_sink | OUT | 7.58 |
| mirror_sink | S | 17.77 |
| npn_unit | C | 3.47 |
| npn_unit | B | 2.98 |
| npn_unit | E | 2.35 |
| npn_unit | SUB | 7.67 |
| pair_npn | CA | 15.98 |
| pair_npn | CB | 16.25 |
| pair_npn | BA | 14.65 |
| pair_npn | BB | 14.74 |
| pair_npn | E | 10.88 |
| pair_npn | SUB | 41.96 |
| pair_npn1 | CA | 10.28 |
| pair_npn1 | CB | 10.44 |
| pair_npn1 | BA | 9.51 |
| pair_npn1 | BB | 9.58 |
| pair_npn1 | E | 7.31 |
| pair_npn1 | SUB | 27.66 |
| pair_npn3 | CA | 34.68 |
| pair_npn3 | CB | 35.81 |
| pair_npn3 | BA | 34.24 |
| pair_npn3 | BB | 34.92 |
| pair_npn3 | E | 29.19 |
| pair_npn3 | SUB | 87.84 |
| pair_npn4 | CA | 36.06 |
| pair_npn4 | CB | 36.99 |
| pair_npn4 | BA | 35.09 |
| pair_npn4 | BB | 35.69 |
| pair_npn4 | E | 29.52 |
| pair_npn4 | SUB | 89.61 |
| quad_npn | CP | 36.12 |
| quad_npn | CN | 37.04 |
| quad_npn | BP | 35.13 |
| quad_npn | BN | 35.45 |
| quad_npn | EA | 34.56 |
| quad_npn | EB | 34.88 |
| quad_npn | SUB | 104.38 |
| quad_npn | WELL | 15.41 |
| quad_npn4 | CP | 59.25 |
| quad_npn4 | CN | 60.21 |
| quad_npn4 | BP | 55.70 |
| quad_npn4 | BN | 55.99 |
| quad_npn4 | EA | 52.50 |
| quad_npn4 | EB | 52.96 |
| quad_npn4 | SUB | 146.89 |
| resistor_lo_bias | PLUS | 0.65 |
| resistor_lo_bias | MINUS | 0.65 |
| resistor_lo_bias | SUB | 5.77 |
| resistor_lo_offset | PLUS | 0.65 |
| resistor_lo_offset | MINUS | 0.65 |
| resistor_lo_offset | SUB | 3.54 |
| resistor_load | PLUS | 0.30 |
| resistor_load | MINUS | 0.30 |
| resistor_load | SUB | 2.99 |
| resistor_rppd | PLUS | 0.66 |
| resistor_rppd | MINUS | 0.66 |
| resistor_rppd | SUB | 1.83 |
| resistor_sense | PLUS | 0.30 |
| resistor_sense | MINUS | 0.30 |
| resistor_sense | SUB | 6.20 |
| routed_pair_load | INP | 14.88 |
| routed_pair_load | INN | 14.98 |
| routed_pair_load | OUTP | 18.24 |
| routed_pair_load | OUTN | 18.38 |
| routed_pair_load | IREF | 80.62 |
| routed_pair_load | VCC | 6.91 |
| routed_pair_load | GND | 147.89 |

| cell | ports | imbalance % |
|---|---|---|
| pair_npn | CA, CB | 1.7 |
| pair_npn | BA, BB | 0.6 |
| pair_npn1 | CA, CB | 1.6 |
| pair_npn1 | BA, BB | 0.7 |
| pair_npn3 | CA, CB | 3.2 |
| pair_npn3 | BA, BB | 2.0 |
| pair_npn4 | CA, CB | 2.6 |
| pair_npn4 | BA, BB | 1.7 |
| quad_npn | CP, CN | 2.5 |
| quad_npn | BP, BN | 0.9 |
| quad_npn | EA, EB | 0.9 |
| quad_npn4 | CP, CN | 1.6 |
| quad_npn4 | BP, BN | 0.5 |
| quad_npn4 | EA, EB | 0.9 |
