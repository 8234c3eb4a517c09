Written by `python -m pismo.measure.routes` from `build/floorplan/routed_pair_load.json` and `build/signoff/primitives/netlists/routed_pair_load.spice`.

| net | kind | length um | vias | layers |
|---|---|---|---|---|
| GND | supply | 173.90 | 27 | Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1 |
| INN | signal | 0.47 | 1 | Metal2, Metal3 |
| INP | signal | 0.41 | 1 | Metal2, Metal3 |
| IREF | signal | 0.21 | 0 | Metal2 |
| OUTN | differential | 19.39 | 5 | Metal1, Metal2, Metal3, Metal4 |
| OUTP | differential | 19.39 | 5 | Metal1, Metal2, Metal3, Metal4 |
| TAIL | signal | 24.19 | 5 | Metal2, Metal3, Metal4 |
| VCC | supply | 63.54 | 10 | Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1 |

| pair | length difference um | coupling fF |
|---|---|---|
| OUTP, OUTN | 0.000 | 6.642 |
