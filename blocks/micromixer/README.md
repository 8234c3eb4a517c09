# Micromixer

The micromixer is the first block built from the library. Its circuit, ports, specification, corners and budgets are those of the project's architecture note ("pismo-cells architecture", sections The micromixer and Budgets). The schematic of the block exists with its RF core and its bias, and runs the twotone, sparam, powerdown and startup benches. This note gives the schematic's parts and sizes, then the rules that the design and its benches take on from the second design review.

## Schematic

`top.spice` is the hand-written block. `netlist.py` writes `micromixer.spice`, the schematic that signoff reads, from `top.spice`, `bias.spice` and the library's subcircuits in `cells/`, in the order the block names them. `tests/test_block.py` fails when the committed netlist differs from what the script writes.

| part | cell | size | reason |
|---|---|---|---|
| Q1 and RE1 | `device_q1` | 6 units, 75 ohm | more than the IIP3 study's 59 ohm, for IIP3 at slow_cold, while Rin stays inside the S11 window |
| Q3, Q2, RE3, RE2 | `mirror_q3q2` | 6 units a side, 75 ohm a side | S = 6 with equal degeneration, so Q2 copies Q3 |
| QC2 | `device_qc2` | 6 units | the signal devices' current density |
| QB1, QB2 | `device_qb` | 2 units, 225 ohm, diode | B = 2, S/B = 3, three times RE |
| Q1's base bypass | `coupler_bypass` | 1 pF | charged by IZ in about 4 ns |
| RF coupler | `coupler_cmim` | 2 pF, bottom plate on the RF pin | DR9 |
| Q5 to Q8 | `quad_npn` | 2 units a device, n ring to VCC | 0.37 mA a unit at LO balance |
| LO couplers | `coupler_lo` | 1 pF, bottom plate on the LO pin | 8.4 ohm at 19 GHz |
| quad base resistors | `resistor_lo_bias` | 2.0 kohm | |
| RL | `resistor_rppd` | 330 ohm | gain with the IF load |
| hold switches | kit sg13_hv_nmos | 2 um by 0.45 um, gates on PD | hold node A, EA, EB and Q2's collector in power-down |
| precharge follower | kit sg13_hv_nmos | 10 um by 0.45 um, gate at GND | its load on node A until the wake-up issue drives it |

Iq is about 1.55 mA at tt and 27 C, not the study's 1.3 mA, and RE is 75 ohm, not the study's 59 ohm, because the schematic's IIP3 at slow_cold needs both (`doc/micromixer.md` gives the runs). The supply current at fast_hot then sits about 0.2 mA under its 6 mA row. A reference with a flatter temperature law would give back that margin.

## Bias

`bias.spice` is the bias, from library cells and single kit MOS devices. It holds no ideal element, which `tests/test_no_ideal.py` checks on the whole netlist.

| part | cell | size | use |
|---|---|---|---|
| current copies | `mirror_bias` | sg13_hv_pmos fingers of 10 um by 1 um: one input, then 1, 1, 16, 2 and 2 | the PTAT core, the start-up's sense, IZ, the VLO stack and the VCAS stack |
| PTAT core | `device_ptat_a`, `device_ptat_b` | 1 unit as a diode, and 8 units over 1.79 kohm | VT ln 8 / 1.79 kohm, about 32 uA a finger at tt |
| stacks | `device_stack` | 1 unit as a diode over 1.42 kohm, three for VLO and two for VCAS, at two fingers' current | follow the loop's VBE and I R at a quarter of its current density |
| VLO offset | `resistor_lo_offset` | 708 ohm | Q1's collector at or above its base at LO balance |
| sense resistor | `resistor_sense` | two of 18.4 kohm | SENSE over the start inverter's threshold above about half the reference current |
| PD inverter, start inverter, start-up device, copies' off switch, hold switches | kit sg13_hv_nmos and sg13_hv_pmos | 0.45 um to 2 um long | PD drives only these thick-oxide gates |

The start-up acts on PD's level. The start inverter runs from PDB, so with PD high it holds the start-up device off and draws nothing, and with PD low it turns the start-up device on until the sense resistor lifts SENSE over the inverter's threshold. In power-down the copies' gate sits at VCC, and thick-oxide switches hold Q1's base, VCAS, VLO, the PTAT core's diode node, node A, EA, EB and Q2's collector at ground. The power-down entry is not sequenced yet, and VLO has no wake level yet; both are the wake-up issue's.

## Start-up

- The bias reference starts on PD's level, not on its edge. With PD tied low, a supply that ramps from 0 V must bring the block to its settled gain.
- The startup bench holds PD at 0 V and ramps VCC from 0 V at every corner, once fast and once slow. It prints `gain_db` from the IF amplitude after the slower ramp, and fails when that gain differs by more than 0.2 dB from the settled gain of an operating-point run in the same deck.

## Wake-up

- In power-down node A has nothing holding it up, so Q1 must not conduct while its collector sits near the quad emitter level and its emitter near 0 V. A precharge of node A, Q2's collector and the quad emitters is one way. It must not be held through power-down, where it draws current from VCC and reverse-biases Q1's base-emitter junction.
- The wakeup bench runs on after PD rises until every npn13G2 base is within 10 mV of its DC power-down value, and its measurement fails if that is not reached.

## Corners

`signoff/micromixer.toml` adds the corner slow_cold (ss, wcs passives and HBT, 3.0 V, -40 C) to the locked four. The LO bias that keeps Q1's collector above its base moves by about 0.28 V over temperature at 3.0 V (`make -C studies/review-cases case2`), so the block holds every row there too.
