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
| precharge follower | kit sg13_hv_nmos | 1 um by 0.45 um, drain switched to VCC by a 4 um sg13_hv_pmos on BOOSTB and held at VCAS otherwise | lifts node A against the precharge sink to 0.15 V or more under Q3's conduction |
| precharge sink | `mirror_sink` under a kit sg13_hv_nmos cascode | sg13_lv_nmos fingers of 2 um by 2 um, three in and three out, fed one finger of `mirror_bias` | about 30 uA from node A while the precharge runs |
| loop hold | kit sg13_hv_nmos | 4 um by 0.45 um | takes IZ to ground until the VLO stack is up |
| standing sinks | kit sg13_hv_nmos | 0.15 um by 10 um on EA and EB | about 1 uA a unit, so EA and EB sit a VBE under the LO bases |
| entry sinks | kit sg13_hv_nmos | 0.15 um by 3 um on EA, EB, VCAS and Q2's collector, 2 um by 0.5 um on node A | under 10 uA a unit on EA and EB while the bases fall, and node A under Q3's conduction within a few nanoseconds |
| cut and holds | kit sg13_hv_nmos | 4 um, 2 um and 1 um by 0.45 um | join Q1's base to node A on PD, then hold node A and the loop's middle once HARD rises |

Iq is about 1.55 mA at tt and 27 C, not the study's 1.3 mA, and RE is 75 ohm, not the study's 59 ohm, because the schematic's IIP3 at slow_cold needs both (`doc/micromixer.md` gives the runs). The supply current at fast_hot then sits about 0.2 mA under its 6 mA row. A reference with a flatter temperature law would give back that margin.

## Bias

`bias.spice` is the bias, from library cells and single kit MOS devices. It holds no ideal element, which `tests/test_no_ideal.py` checks on the whole netlist.

| part | cell | size | use |
|---|---|---|---|
| current copies | `mirror_bias` | sg13_hv_pmos fingers of 10 um by 1 um: one input, then 1, 1, 16, 2, 2, 16 and 1 | the PTAT core through the precharge reference, the start-up's sense, IZ, the VLO stack, the loop hold's pull-up, the VLO boost and the precharge sink's reference |
| PTAT core | `device_ptat_a`, `device_ptat_b` | 1 unit as a diode, and 8 units over 1.79 kohm | VT ln 8 / 1.79 kohm, about 32 uA a finger at tt |
| VLO stack | `device_stack`, `mirror_sense` | two diodes of 1 unit over 1.42 kohm, then the 7-unit input of a 7:8 mirror over 1.42 kohm, at two fingers' current | follows the loop's VBE and I R; VCAS is the tap a diode under VLO, and the mirror's output copies the stack current into the loop hold |
| VLO offset | `resistor_lo_offset` | 1052 ohm | Q1's collector at or above its base at LO balance |
| sense resistor | `resistor_sense` | two of 18.4 kohm | SENSE over the start inverter's threshold above about half the reference current |
| precharge reference | kit sg13_hv_nmos | 80 um by 0.5 um as a diode over the PTAT core's one-unit device | the follower's gate, one VGS over a VBE |
| VLO boost | kit sg13_hv_pmos | 4 um by 0.5 um switch on a sixteen-finger copy, driven by an inverter of the loop hold | charges the LO couplers through VLO until the stack is up |
| copies' off latch | kit sg13_hv_nmos and sg13_hv_pmos | two 1 um NMOS pull-downs on PDI and PDB, two 0.5 um PMOS from VCC | drives the copies' 4 um off switch to ground in power-down and to VCC while running |
| PD input | `resistor_sense` and a kit sg13_hv_nmos of 2 um by 2 um as a gate capacitor | about 0.4 ns | slows PD's edge inside the block |
| logic rail, PD inverters, start inverter, start-up device, copies' off switch, hold switches | kit sg13_hv_nmos and sg13_hv_pmos | 0.45 um to 20 um long | PD reaches only the first inverter's thick-oxide gates |

The start-up acts on PD's level. The start inverter runs from PDB, so with PD high it holds the start-up device off and draws nothing, and with PD low it turns the start-up device on until the sense resistor lifts SENSE over the inverter's threshold.

## Sequence

`sequence.spice` and the wake-up parts of `bias.spice` and `top.spice` start every step on a level.

| state | what holds it |
|---|---|
| power-down | PD high. PDI sits at VL and PDB at ground. The copies' gate sits at VCC. PDI's switches hold LOOP_HOLD, PRE_GATE, QA, the start-up device's gate, the sense mirror's output and the precharge sink at ground. HARD sits near VL, and its switches hold VLO, VCAS, the stack tap, node A and the loop's middle at ground. Sinks hold EA, EB, VLO and Q2's collector. |
| reference | PD low. The start-up injects into PG until SENSE passes the inverter's threshold. SENSE, a level of the reference current, turns HARD off, which lets go of VLO, VCAS and node A. |
| VLO and precharge | LOOP_HOLD stays high, so IZ goes to ground and the boost charges the LO couplers through VLO. VCAS rises with VLO a diode under it. BOOSTB is low, so the precharge follower's drain is at VCC, and PRECHARGING is high, so the sink's cascode takes PRE_GATE. The follower lifts node A against the sink, and node A settles where the two balance, under Q3's conduction. |
| loop | Once the VLO stack carries seven eighths of its copy, within 0.07 V of its running level, the sense mirror pulls LOOP_HOLD down. The precharge window closes as LOOP_HOLD falls through about 1.3 V, which turns the sink's cascode off. BOOSTB then rises, which stops the boost and holds the follower's drain at VCAS. IZ charges Q1's base bypass, and Q1's base then holds LOOP_HOLD down. |
| power-down entry | PD high. The copies stop, PDI joins Q1's base to node A and turns on the sinks on node A, VLO, VCAS, EA, EB and Q2's collector. Node A falls under Q3's conduction within a few nanoseconds, and the bases fall with EA and EB a VBE under them. HARD rises once node A, VLO and VCAS are under an NMOS threshold, and its switches hold the rest. |

We built no VLO wake level and no level detector on node A. `doc/studies/wake-level.md` shows why: with VLO 0.45 V under its running level, the quad passes 1.6 V VCE at four of five corners while Q1's current rises. Standing sinks on EA and EB and a precharge that tracks VBE answer W1 instead.

## Node holds

Every control and bias node is driven in each state by a switch, a sink, a keeper or a device in conduction. None hangs on a follower in subthreshold. VL is the logic rail, an NMOS diode under VCC that three long diodes keep conducting in power-down, and every logic node below swings between VL and ground.

| node | power-down | wake-up | running |
|---|---|---|---|
| VL | rail diode and its bleed diodes | rail diode | rail diode |
| PD_GATE | PD pin through the input resistor | PD pin through the input resistor | PD pin through the input resistor |
| PDB | PD inverter's NMOS | PD inverter's PMOS | PD inverter's PMOS |
| PDI | second inverter's PMOS | second inverter's NMOS | second inverter's NMOS |
| COPIES_OFF, COPIES_ON | latch from VCC on PDI | latch from VCC on PDB | latch from VCC on PDB |
| PG | copies' off switch to VCC | start-up device, then the copies' diode input | copies' diode input over the PTAT core |
| QA | PDI switch | PTAT core's diode | PTAT core's diode |
| PRE_GATE | PDI switch | precharge reference diode | precharge reference diode |
| START | PDI switch | start inverter's PMOS until SENSE trips, then its NMOS | start inverter's NMOS |
| SENSE | sense resistors to ground | sense resistors with their copy | sense resistors with their copy |
| HARD | weak PMOS to VL | reference switch on SENSE | reference switch on SENSE |
| VLO | HARD switch and the PDI sink | boost and the stack's copy into the stack | stack diodes on their copy |
| VCAS | HARD switch, and the PDI sink on entry | stack diodes | stack diodes |
| stack tap | HARD switch | stack diodes | stack diodes |
| SENSE_OUT | PDI switch | sense mirror's output under the hold cascode | sense mirror's output under the hold cascode |
| LOOP_HOLD | PDI switch | weak PMOS from VL and the copy's pull-up, clamped a threshold over PRE_GATE | Q1's base through the running switch, and the sense cascode |
| BOOSTB | inverter's PMOS to VCC | inverter's NMOS | inverter's PMOS to VCC |
| BOOST_SOURCE | tie to VCC on COPIES_OFF | copy through the boost switch into VLO | copy's output in triode at VCC |
| PRECHARGING, PRECHARGE_DONE | inverters from VL on LOOP_HOLD | inverters from VL on LOOP_HOLD | inverters from VL on LOOP_HOLD |
| PRECHARGE (follower's drain) | hold to VCAS, at ground | enable PMOS to VCC | hold to VCAS |
| SINK_REFERENCE | PDI switch | sink mirror's diode input | sink mirror's diode input |
| SINK_CASCODE | off switch on PRECHARGE_DONE | pass switch to PRE_GATE | off switch on PRECHARGE_DONE |
| SINK_DRAIN | PDI switch | sink mirror's output | sink mirror's output in triode at ground |
| node A | PDI entry sink, then the HARD switch | follower against the sink | Q3's diode |
| Q1's base | cut to node A | loop hold switch on LOOP_HOLD | QB1 and QB2 on IZ |
| loop's middle | HARD switch | QB2 | QB2 |
| EA, EB | standing sinks and PDI sinks | standing sinks | standing sinks and the quad's emitters |
| Q2's collector | PDI sink | QC2's emitter | QC2's emitter |
| LO bases | bias resistors to VLO | bias resistors to VLO | bias resistors to VLO |

## Start-up

- The bias reference starts on PD's level, not on its edge. With PD tied low, a supply that ramps from 0 V must bring the block to its settled gain.
- The startup bench holds PD at 0 V and ramps VCC from 0 V at every corner, once fast and once slow. It prints `gain_db` from the IF amplitude after the slower ramp, and fails when that gain differs by more than 0.2 dB from the settled gain of an operating-point run in the same deck.

## Wake-up

- In power-down node A has nothing holding it up, so Q1 must not conduct while its collector sits near the quad emitter level and its emitter near 0 V. The precharge is not held through power-down, where it would draw current from VCC and reverse-bias Q1's base-emitter junction.
- The wakeup bench runs on after PD rises until every npn13G2 base, averaged over each LO period, is within 10 mV of its DC power-down value, and its measurement fails if that is not reached.

## Corners

`signoff/micromixer.toml` adds the corner slow_cold (ss, wcs passives and HBT, 3.0 V, -40 C) to the locked four. The LO bias that keeps Q1's collector above its base moves by about 0.28 V over temperature at 3.0 V (`make -C studies/review-cases case2`), so the block holds every row there too.
