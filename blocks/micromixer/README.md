# Micromixer

The micromixer is the first block built from the library. Its circuit, ports, specification, corners and budgets are those of the project's architecture note ("pismo-cells architecture", sections The micromixer and Budgets). The schematic of the block exists with its RF core, its bias and its wake-up and power-down sequence, and runs the twotone, sparam, powerdown, startup, wakeup and wakeup_abort benches. This note gives the schematic's parts and sizes, then the rules that the design and its benches take on from the second design review.

## Schematic

`top.spice` is the hand-written block. `netlist.py` writes `micromixer.spice`, the schematic that signoff reads, from `top.spice`, `bias.spice`, `sequence.spice` and the library's subcircuits in `cells/`, in the order the block names them. `tests/test_block.py` fails when the committed netlist differs from what the script writes.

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
| precharge follower | kit sg13_hv_nmos | 4 um by 0.45 um, drain switched by a 4 um sg13_hv_pmos on PD | lifts node A to just under Q3's conduction |
| loop hold | kit sg13_hv_nmos | 4 um by 0.45 um | takes IZ to ground until the VLO stack is up |
| standing sinks | kit sg13_hv_nmos | 0.15 um by 10 um on EA and EB | about 1 uA a unit, so EA and EB sit a VBE under the LO bases |
| entry sinks | kit sg13_hv_nmos | 0.15 um by 3 um on EA, EB and Q2's collector | under 10 uA a unit while the bases fall |
| cut and holds | kit sg13_hv_nmos | 4 um, 2 um and 1 um by 0.45 um | join Q1's base to node A on PD, then hold node A and the loop's middle once HARD rises |

Iq is about 1.55 mA at tt and 27 C, not the study's 1.3 mA, and RE is 75 ohm, not the study's 59 ohm, because the schematic's IIP3 at slow_cold needs both (`doc/micromixer.md` gives the runs). The supply current at fast_hot then sits about 0.2 mA under its 6 mA row. A reference with a flatter temperature law would give back that margin.

## Bias

`bias.spice` is the bias, from library cells and single kit MOS devices. It holds no ideal element, which `tests/test_no_ideal.py` checks on the whole netlist.

| part | cell | size | use |
|---|---|---|---|
| current copies | `mirror_bias` | sg13_hv_pmos fingers of 10 um by 1 um: one input, then 1, 1, 16, 2, 2 and 8 | the PTAT core through the precharge reference, the start-up's sense, IZ, the VLO stack, the loop hold's pull-up and the VLO boost |
| PTAT core | `device_ptat_a`, `device_ptat_b` | 1 unit as a diode, and 8 units over 1.79 kohm | VT ln 8 / 1.79 kohm, about 32 uA a finger at tt |
| VLO stack | `device_stack`, `mirror_sense` | two diodes of 1 unit over 1.42 kohm, then the 3-unit input of a 3:4 mirror over 1.42 kohm, at two fingers' current | follows the loop's VBE and I R; VCAS is the tap a diode under VLO, and the mirror's output copies the stack current into the loop hold |
| VLO offset | `resistor_lo_offset` | 708 ohm | Q1's collector at or above its base at LO balance |
| sense resistor | `resistor_sense` | two of 18.4 kohm | SENSE over the start inverter's threshold above about half the reference current |
| precharge reference | kit sg13_hv_nmos | 40 um by 0.5 um as a diode over the PTAT core's one-unit device | the follower's gate, one VGS over a VBE |
| VLO boost | kit sg13_hv_pmos | 4 um by 0.5 um switch on an eight-finger copy, with a NAND of the loop hold and PDB | charges the LO couplers through VLO until the stack is up |
| PD inverter, start inverter, start-up device, copies' off switch, hold switches, level followers | kit sg13_hv_nmos and sg13_hv_pmos | 0.45 um to 20 um long | PD drives only thick-oxide gates |

The start-up acts on PD's level. The start inverter runs from PDB, so with PD high it holds the start-up device off and draws nothing, and with PD low it turns the start-up device on until the sense resistor lifts SENSE over the inverter's threshold.

## Sequence

`sequence.spice` and the wake-up parts of `bias.spice` and `top.spice` start every step on a level.

| state | what holds it |
|---|---|
| power-down | PD high. The copies' gate sits at VCC. HARD, PDL and LOOP_HOLD sit a threshold under PD, and their thick-oxide switches hold VLO, VCAS, the stack tap, node A, Q1's base, the loop's middle and the PTAT core's diode node at ground. Sinks hold EA, EB and Q2's collector. |
| reference | PD low. The start-up injects into PG until SENSE passes the inverter's threshold. The holds on VLO, VCAS and node A let go once SENSE, a level of the reference current, turns HARD off. |
| VLO and precharge | LOOP_HOLD stays high, so IZ goes to ground and the boost charges the LO couplers through VLO. VCAS rises with VLO a diode under it. The precharge follower lifts node A to one VBE of the PTAT core's diode less a threshold difference, under Q3's conduction. |
| loop | Once the VLO stack carries three quarters of its copy, about 0.1 V under its running level, the sense mirror pulls LOOP_HOLD down. The boost stops, IZ charges Q1's base bypass, and Q1's base then holds LOOP_HOLD down. The follower turns itself off as the loop lifts node A. |
| power-down entry | PD high. The copies stop, PDL joins Q1's base to node A and turns on the sinks on VLO, EA, EB and Q2's collector. The bases fall with EA and EB a VBE under them. HARD rises once node A, VLO and VCAS are under an NMOS threshold, and its switches hold the rest. |

We built no VLO wake level and no level detector on node A. `doc/studies/wake-level.md` shows why: with VLO 0.45 V under its running level, the quad passes 1.6 V VCE at four of five corners while Q1's current rises. Standing sinks on EA and EB and a precharge that tracks VBE answer W1 instead.

## Start-up

- The bias reference starts on PD's level, not on its edge. With PD tied low, a supply that ramps from 0 V must bring the block to its settled gain.
- The startup bench holds PD at 0 V and ramps VCC from 0 V at every corner, once fast and once slow. It prints `gain_db` from the IF amplitude after the slower ramp, and fails when that gain differs by more than 0.2 dB from the settled gain of an operating-point run in the same deck.

## Wake-up

- In power-down node A has nothing holding it up, so Q1 must not conduct while its collector sits near the quad emitter level and its emitter near 0 V. The precharge is not held through power-down, where it would draw current from VCC and reverse-bias Q1's base-emitter junction.
- The wakeup bench runs on after PD rises until every npn13G2 base, averaged over each LO period, is within 10 mV of its DC power-down value, and its measurement fails if that is not reached.

## Corners

`signoff/micromixer.toml` adds the corner slow_cold (ss, wcs passives and HBT, 3.0 V, -40 C) to the locked four. The LO bias that keeps Q1's collector above its base moves by about 0.28 V over temperature at 3.0 V (`make -C studies/review-cases case2`), so the block holds every row there too.
