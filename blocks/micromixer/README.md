# Micromixer

The micromixer is the first block built from the library. Its circuit, ports, specification, corners and budgets are those of the project's architecture note ("pismo-cells architecture", sections The micromixer and Budgets). The schematic of the RF core exists and runs the twotone and sparam benches. Its bias is still an ideal stand-in. This note gives the schematic's parts and sizes, then the rules that the design and its benches take on from the second design review.

## Schematic

`top.spice` is the hand-written block. `netlist.py` writes `micromixer.spice`, the schematic that signoff reads, from `top.spice`, `bias_standin.spice` and the library's subcircuits in `cells/`, in the order the block names them. `tests/test_block.py` fails when the committed netlist differs from what the script writes.

| part | cell | size | reason |
|---|---|---|---|
| Q1 and RE1 | `device_q1` | 6 units, 59 ohm | the IIP3 study's RE, which centres Rin in the S11 window once the kit device's own resistance is counted |
| Q3, Q2, RE3, RE2 | `mirror_q3q2` | 6 units a side, 59 ohm a side | S = 6 with equal degeneration, so Q2 copies Q3 |
| QC2 | `device_qc2` | 6 units | the signal devices' current density |
| QB1, QB2 | `device_qb` | 2 units, 177 ohm, diode | B = 2, S/B = 3, three times RE |
| Q1's base bypass | `coupler_bypass` | 1 pF | charged by IZ in about 4 ns |
| RF coupler | `coupler_cmim` | 2 pF, bottom plate on the RF pin | DR9 |
| Q5 to Q8 | `quad_npn` | 2 units a device, n ring to VCC | 0.37 mA a unit at LO balance |
| LO couplers | `coupler_lo` | 1 pF, bottom plate on the LO pin | 8.4 ohm at 19 GHz |
| quad base resistors | `resistor_lo_bias` | 2.0 kohm | |
| RL | `resistor_rppd` | 330 ohm | gain with the IF load |
| hold switches, follower | kit sg13_hv_nmos | 2 um and 10 um by 0.45 um, gates at GND | the load of the next issue's devices on node A, EA, EB, Q2's collector and Q1's base |

Iq is 1.5 mA at tt and 27 C, not the study's 1.3 mA. At 1.3 mA the schematic's IIP3 missed its row at slow_cold by 0.35 dB (-2.35 dBm), and 10 % more current gained only 0.38 dB there. With 1.5 mA the supply current at fast_hot is 5.60 mA, under its 6 mA row. `doc/micromixer.md` gives every figure.

The bias is `bias_standin.spice`, an ideal stand-in: an ideal PTAT voltage across kit rppd resistors and ideal current copies feed IZ, the VLO stack and the VCAS stack, whose diodes and resistors are kit devices. PD drives nothing yet. Both stay open in `signoff/pending` until the bias issue draws the reference, the stacks, the start-up and the power-down switching.

## Start-up

- The bias reference starts on PD's level, not on its edge. With PD tied low, a supply that ramps from 0 V must bring the block to its settled gain.
- The startup bench holds PD at 0 V and ramps VCC from 0 V at every corner, once fast and once slow. It prints `gain_db` from the IF amplitude after the slower ramp, and fails when that gain differs by more than 0.2 dB from the settled gain of an operating-point run in the same deck.

## Wake-up

- In power-down node A has nothing holding it up, so Q1 must not conduct while its collector sits near the quad emitter level and its emitter near 0 V. A precharge of node A, Q2's collector and the quad emitters is one way. It must not be held through power-down, where it draws current from VCC and reverse-biases Q1's base-emitter junction.
- The wakeup bench runs on after PD rises until every npn13G2 base is within 10 mV of its DC power-down value, and its measurement fails if that is not reached.

## Corners

`signoff/micromixer.toml` adds the corner slow_cold (ss, wcs passives and HBT, 3.0 V, -40 C) to the locked four. The LO bias that keeps Q1's collector above its base moves by about 0.28 V over temperature at 3.0 V (`make -C studies/review-cases case2`), so the block holds every row there too.
