# Primitives

The first cells of the library are arrays of the kit's npn13G2 (Nx = 1, emitter 0.07 um by 0.9 um). The generators read the kit's cell from its primitive GDS at build time and place it on a 6.7 um pitch, so that the p+ rings of neighbouring units abut. Everything else is our own drawing: Metal1 stubs from each collector and base, Metal2 tracks above and below each row, Metal3 emitter tracks over the devices, Metal4 straps for nets on two rows, the guard rings and the pins. The subcircuit comes from the same parameters and never from the drawn geometry.

## Cells

| cell | generator | units a device | pattern | rings | pictures |
|---|---|---|---|---|---|
| `npn_unit` | `npn_unit()` | 1 | A | p | [npn_unit](cells/npn_unit.png) |
| `pair_npn1` | `pair(units=1)` | 1 | AB | p | [pair_npn1](cells/pair_npn1.png) |
| `pair_npn` | `pair(units=2, pattern="ABBA")` | 2 | ABBA | p | [pair_npn](cells/pair_npn.png) |
| `pair_npn3` | `pair(units=3)` | 3 | ABAB/BxAx | p | [pair_npn3](cells/pair_npn3.png) |
| `pair_npn4` | `pair(units=4)` | 4 | ABBA/BAAB | p | [pair_npn4](cells/pair_npn4.png) |
| `quad_npn` | `quad(units=2, pattern="ABCD/DCBA", rings=("p", "n"))` | 2 | ABCD/DCBA | p, n | [quad_npn](cells/quad_npn.png) |
| `quad_npn4` | `quad(units=4)` | 4 | ABCDABCD/DCBADCBA | p | [quad_npn4](cells/quad_npn4.png) |

Every row also carries one dummy at each end. `make pictures` draws the pictures from the built GDS with the kit's layer properties.

## Ports

| cell | port | net |
|---|---|---|
| pair | CA, CB | collectors of sides A and B |
| pair | BA, BB | bases of sides A and B |
| pair | E | the shared emitter |
| quad | CP | collectors of A and C |
| quad | CN | collectors of B and D |
| quad | BP | bases of A and D |
| quad | BN | bases of B and C |
| quad | EA, EB | emitters of the pairs A, B and C, D |
| unit | C, B, E | the device |
| all | SUB | the substrate ring and every device's substrate terminal |
| with an n ring | WELL | the n-well ring |

In the micromixer, A to D of the quad are Q5 to Q8, EA takes the current of QC2 and EB that of Q1.

## Parameters

| parameter | meaning | refused with a `ParameterError` that names it |
|---|---|---|
| `units` | units a device | not a whole number, or under 1; an odd count on a quad with no pattern |
| `pattern` | rows of device letters, split by `/`, with `x` for an inner dummy | an unknown letter, unequal rows, a wrong unit count, or devices whose centroids differ in x or y |
| `rings` | `("p",)` or `("p", "n")` | anything else |

A pair of one unit a side has no common centroid, so `pair(units=1)` draws AB and records `common_centroid = False`. An odd count from three up needs inner dummies, as in ABAB/BxAx.

## Wiring

Each row has its collector tracks above it and its base tracks below it on Metal2, with a substrate track on both sides of each group, so that every signal track has one signal neighbour and one substrate neighbour. Odd rows take the nets in reverse order. `doc/cells/wiring.md` gives the wiring capacitance of every port and the imbalance of each differential pair of ports, from the extracted netlists of `signoff run signoff/primitives.toml`. No pair differs by more than 3.2 % there.

Dummies have collector, base and emitter joined on Metal1 and tied to SUB, so they are off and load no signal net.

## Current ratings

The limits follow the kit's process specification, section Maximum Current Densities (Metal1 1 mA/um, Metal2 to Metal4 2 mA/um, 0.4 mA a Via1 or Via2 cut).

| path | drawn as | limit |
|---|---|---|
| collector stub | Metal1 0.9 um wide | 0.9 mA |
| collector to track | 4 Via1 cuts | 1.6 mA |
| emitter to track | 3 Via2 cuts | 1.2 mA |
| one unit | least of the above | 0.9 mA |
| collector track | Metal2 1.0 um | 2 mA for all units of one net in one row |
| base track | Metal2 0.5 um | 1 mA |

## Mirrors, resistor and coupler

The second set of cells wraps kit devices in our own wiring and rings. The HBT mirror uses the same npn13G2 arrays as the pairs. The MOS mirror, the resistor and the coupler place the kit's KLayout PCells (`pismo/pcell.py` loads the kit's library at build time) and write their subcircuits from the generator's parameters.

| cell | generator | devices | ring | pictures |
|---|---|---|---|---|
| `mirror_hbt` | `hbt_mirror(6, 6)` | 6 + 6 npn13G2 units, pattern OIOIOIIOIOIO, a dummy at each end | p | [mirror_hbt](cells/mirror_hbt.png) |
| `mirror_mos` | `mos_mirror(device="sg13_lv_nmos", input_fingers=4, output_fingers=4, width=6.0, length=3.0)` | 4 + 4 fingers of 6 um by 3 um, ABABBABA, a dummy at each end | p | [mirror_mos](cells/mirror_mos.png) |
| `resistor_rppd` | `resistor(330, width=2)` | one rppd, w 2 um, l 2.285 um | p | [resistor_rppd](cells/resistor_rppd.png) |
| `coupler_cmim` | `coupler(2e-12, bottom="PLUS")` | one cap_cmim, 36.46 um square | p | [coupler_cmim](cells/coupler_cmim.png) |

The micromixer's schematic places cells of its own sizes, which the catalogue holds too, so that each is signed off on its own before the block is drawn.

| cell | generator | devices | ring | pictures |
|---|---|---|---|---|
| `device_q1` | `npn_device(6, degeneration=75)` | 6 npn13G2 units, two parallel rppd bodies of 2 um by 0.89 um | p | [device_q1](cells/device_q1.png) |
| `device_qc2` | `npn_device(6)` | 6 npn13G2 units | p | [device_qc2](cells/device_qc2.png) |
| `device_qb` | `npn_device(2, degeneration=225, diode=True)` | 2 npn13G2 units, one rppd body of 2 um by 1.47 um | p | [device_qb](cells/device_qb.png) |
| `mirror_q3q2` | `hbt_mirror(6, 6, degeneration=75)` | 6 + 6 npn13G2 units, 75 ohm a side | p | [mirror_q3q2](cells/mirror_q3q2.png) |
| `coupler_lo` | `coupler(1e-12, bottom="PLUS")` | one cap_cmim | p | [coupler_lo](cells/coupler_lo.png) |
| `coupler_bypass` | `coupler(1e-12)` | one cap_cmim | p | [coupler_bypass](cells/coupler_bypass.png) |
| `resistor_lo_bias` | `resistor(2000, width=2)` | one rppd | p | [resistor_lo_bias](cells/resistor_lo_bias.png) |
| `device_ptat_a` | `npn_device(1, diode=True)` | 1 npn13G2 unit | p | [device_ptat_a](cells/device_ptat_a.png) |
| `device_ptat_b` | `npn_device(8, degeneration=1790)` | 8 npn13G2 units over one rppd body of 2 um by 13.58 um | p | [device_ptat_b](cells/device_ptat_b.png) |
| `device_stack` | `npn_device(1, degeneration=1416, diode=True)` | 1 npn13G2 unit over one rppd body of 2 um by 10.685 um | p | [device_stack](cells/device_stack.png) |
| `resistor_lo_offset` | `resistor(1052, width=2)` | one rppd | p | [resistor_lo_offset](cells/resistor_lo_offset.png) |
| `resistor_sense` | `resistor(18400, width=0.5)` | one rppd, w 0.5 um, l 35.96 um | p | [resistor_sense](cells/resistor_sense.png) |
| `mirror_bias` | `mos_mirror(device="sg13_hv_pmos", input_fingers=1, output_fingers=[1, 1, 16, 2, 2, 16, 1], width=10.0, length=1.0)` | 1 + 39 fingers of 10 um by 1 um in one row, a dummy at each end | n | [mirror_bias](cells/mirror_bias.png) |
| `mirror_sense` | `hbt_mirror(7, 8, degeneration=1416)` | 7 + 8 npn13G2 units, 1.42 kohm a side | p | [mirror_sense](cells/mirror_sense.png) |
| `mirror_sink` | `mos_mirror(device="sg13_lv_nmos", input_fingers=3, output_fingers=3, width=2.0, length=2.0)` | 3 + 3 sg13_lv_nmos fingers of 2 um by 2 um, a dummy at each end | p | [mirror_sink](cells/mirror_sink.png) |

Three more cells hold sizes that once drew the MOS mirror off the kit's 5 nm grid, so that the kit's deck judges them on every run. The ring's box is rounded out to 10 nm, as in the other generators, and a gate an odd number of 5 nm steps long has its pad, contacts and Via1 centred on the grid point 2.5 nm to the left of its centre.

| cell | generator | what it holds | ring | pictures |
|---|---|---|---|---|
| `mirror_mos_pmos7` | `mos_mirror(device="sg13_lv_pmos", input_fingers=16, output_fingers=[7, 8, 8, 6, 3, 3, 2], width=0.745, length=2.01)` | a ring box an odd number of 5 nm steps high | n | [mirror_mos_pmos7](cells/mirror_mos_pmos7.png) |
| `mirror_mos_narrow` | `mos_mirror(device="sg13_lv_nmos", width=0.745, length=1.0)` | the same on a 1:1 NMOS | p | [mirror_mos_narrow](cells/mirror_mos_narrow.png) |
| `mirror_mos_odd_length` | `mos_mirror(device="sg13_lv_nmos", input_fingers=2, output_fingers=[1], width=1.0, length=1.005)` | a gate 201 steps of 5 nm long | p | [mirror_mos_odd_length](cells/mirror_mos_odd_length.png) |

The router's test block takes one more resistor, and is described in `doc/router.md`.

| cell | generator | devices | ring | pictures |
|---|---|---|---|---|
| `resistor_load` | `resistor(8000, width=0.5)` | one rppd, w 0.5 um, l 15.48 um | p | [resistor_load](cells/resistor_load.png) |
| `routed_pair_load` | `block("blocks/routed_pair_load/floorplan.toml")` | `pair_npn` on `mirror_hbt` with two `resistor_load`, routed | p | [routed_pair_load](routed_pair_load.png) |

The sample sizes are those of the micromixer: the loop's six-unit devices, the bias mirror's 100 uA, the 330 ohm load and the 2 pF RF coupler with its bottom plate on the pin side. The HBT mirror has six units a side because two units a side missed the 2 % row at fast_hot (2.61 % on the schematic), mostly from self-heating. The MOS mirror runs at 0.27 V overdrive, since at 0.2 V its ratio error reached the 5 % row at fast_cold.

| cell | port | net |
|---|---|---|
| HBT mirror | IN | input collectors and the bases, or the helper's base with a helper |
| HBT mirror | OUT | output collectors |
| HBT mirror | E | the shared emitter, or the far end of both degeneration resistors |
| HBT mirror | HELPER | the beta helper's collector, with `helper=True` |
| MOS mirror | IN | input drains and the gates |
| MOS mirror | OUT | output drains |
| MOS mirror | OUT1 to OUTn | drains of each output, with a list of output counts |
| MOS mirror | S | sources, body and ring |
| MOS mirror | CAS, DRAIN_IN, DRAIN_OUT | cascode gates and the drains under the cascode, with `cascode=True` |
| resistor | PLUS, MINUS | the two ends, on Metal1 |
| coupler | PLUS, MINUS | the plates, the bottom plate (Metal5) on the side that `bottom` names and the top plate on TopMetal1 |
| device | C, B | collectors and bases, no B with `diode=True` |
| device | E | the shared emitter, or the far end of the degeneration resistor |
| HBT mirror, device, resistor, coupler | SUB | the substrate ring |

- `hbt_mirror(input_units, output_units, degeneration=None, helper=False)` draws 1:1 up to 1:8 in units, common-centroid except for two odd counts, and in two rows when both counts are even and the total passes 12. A helper must sit on the row's axis. With `degeneration = R`, the input emitters reach E through R of rppd and the output emitters through R x input_units / output_units. Each resistor is 2 um wide, drawn as one body or the fewest equal parallel bodies that reach the kit's 0.5 um, and lies from 20 ohm to 20 kohm. Both sit beside the array inside its ring, with E on their Metal3 bus. With degeneration a helper takes a row of dummies of its own on the axis, since a row carries two emitter nets.
- With a list for `output_fingers`, `mos_mirror` gives each output its own drain track and pin, OUT1 to OUTn, up to eight outputs in one row of at most 64 fingers. Every even count is mirrored about the row's centre and an odd count leaves one finger in the middle, so the cell is common-centroid only when at most one count is odd. A list with `cascode=True` is refused.
- `npn_device(units, degeneration=None, diode=False)` draws one npn13G2 device of 1 to 24 units, in one row up to 12 and in two equal rows above that. With `degeneration = R` the emitters reach E through R of rppd, sized and drawn as in the HBT mirror. With `diode=True` the base joins the collector inside the cell.
- `mos_mirror(device, input_fingers, output_fingers, width, length, cascode=False)` takes sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos or sg13_hv_pmos. Each finger is its own diffusion and its own instance, so odd counts such as 1:3 build. The sg13_hv variants sit under one thick-oxide marker, and PMOS mirrors get an n-well tie ring.
- `resistor(value, width=2.0, segments=1, connection="series")` sizes each body from the kit's rppd model, R = 260 l/(w + 0.012) + 70/w ohm with lengths in um at tt, and takes 20 ohm to 20 kohm as one body or as equal segments in series or parallel.
- `coupler(value, bottom="MINUS", plates=1)` sizes square plates from the cap_cmim area and perimeter coefficients, 50 fF to 4 pF, as one plate or an array of equal plates.

Each generator refuses a bad value with a `ParameterError` that names the parameter.

## Benches

The decks in `benches/primitives` print the figures of the locked rows on the extracted cells. The figures below are from `signoff run signoff/primitives.toml` as run by `make check`.

| row | bench | cell | condition | worst | where | limit |
|---|---|---|---|---|---|---|
| hbt_mirror_ratio | mirror | mirror_hbt | 1 mA in, OUT at 1.0 V | 1.34 % | fast_hot | 2 % |
| mos_mirror_ratio | mirror | mirror_mos | 100 uA in, OUT at 0.6 V | 3.75 % | fast_cold | 5 % |
| rppd_value | resistor | resistor_rppd | DC, against 330 ohm | 0.084 % | tt | 1 % |
| cmim_value | coupler | coupler_cmim | AC, against 2 pF | 0.150 % | tt | 2 % |
| pair_offset (stretch) | pair | pair_npn | 0.5 mA a side, 30 mismatch samples, 3 sigma | -11.96 mV and +8.73 mV | tt | -10 mV to 10 mV |
| routed_output_common_mode (stretch) | routed | routed_pair_load | 150 uA into IREF, bases 1.0 V under VCC | 2.330 V to 2.757 V | slow_hot, fast_cold | none |
| routed_tail_current (stretch) | routed | routed_pair_load | the same | 150.36 uA to 153.07 uA | slow_hot, fast_hot | none |

Each figure is compared once with a hand calculation in the tests.

- The HBT mirror error against (1 + (1.0 V - VBE)/VA)/(1 + 2/beta) - 1 with beta and VA of one unit at 1/6 mA from ngspice, 0.922 % against 0.919 %.
- The MOS mirror error against gds/Id (0.6 V - VGS) of one finger, 2.49 % against 2.31 %.
- The rppd value against 260 x 2.285/2.012 + 35 = 330.28 ohm.
- The MIM value against 1.5 fF/um2 x 36.46^2 + 0.04 fF/um x 4 x 36.46 = 1999.8 fF, plus 3.2 fF of extracted wiring between the plates.
- The pair offset of an uneven test pair (2 units against 1) against the VBE of one unit at 0.25 mA and 0.5 mA.
- The routed block's tail current against the 150 uA that its mirror copies, and its output common mode against 3.3 V - 8000.9 ohm x 75 uA = 2.700 V, on the schematic at tt.

The pair misses its stretch row on its negative side by 1.96 mV. The locked row bounds the signed offset on both sides, and signoff prints it as a stretch miss, which gates nothing. We have not yet tried a layout that brings the lower bound inside -10 mV.

## Own layout measurements

`make rules` runs `python -m pismo.rules` on every built GDS: LU.b, the wide-metal spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR, and the guard-ring check. Each prints one line per file and rule with its worst margin and place, and the command fails on a violation and on anything it cannot decide.

- LU.b derives N+ Activ, the wells and the substrate ties as the kit's deck does, so the npn13G2's built-in p+ ring counts as a tie. It takes the largest distance over every part of each N+ area to 0.01 um, never optimistic. It is stricter than the kit's deck, which flags only an N+ area wholly beyond 20 um.
- The wide-metal rules find wide lines by shrinking and regrowing each metal, then measure every facing edge over a run longer than the rule's.
- The guard-ring check reads the guarded groups from `build/floorplan/CELL.json`, which `pismo build` writes from each generator's own placement, and confirms from the GDS alone a closed ring of contacted tie Activ and Metal1 around each group's box.

Every cell of the catalogue passes all three. The tightest margins are 17.89 um on LU.b (the npn13G2 collector, 2.11 um from its own ring) and 0.020 um on Mn.e (the quad's Metal3 emitter split).

## Sign-off figures

From `signoff run signoff/primitives.toml` as run by `make check`, with DRC, LVS and extraction passing on every cell.

| cell | area um2 | wiring fF |
|---|---|---|
| npn_unit | 145.7 | 8.2 |
| pair_npn1 | 528.8 | 37.4 |
| pair_npn | 771.5 | 57.2 |
| pair_npn3 | 1724.7 | 128.3 |
| pair_npn4 | 1724.7 | 131.5 |
| quad_npn | 2106.5 | 166.5 |
| quad_npn4 | 2693.1 | 241.8 |
| mirror_hbt | 1665.2 | 121.7 |
| mirror_mos | 547.6 | 49.0 |
| resistor_rppd | 36.2 | 2.0 |
| coupler_cmim | 1766.6 | 23.9 |
| device_q1 | 1015.0 | 61.4 |
| device_qc2 | 896.6 | 57.4 |
| device_qb | 537.9 | 31.1 |
| mirror_q3q2 | 1921.4 | 149.0 |
| coupler_lo | 971.6 | 14.6 |
| coupler_bypass | 971.6 | 14.6 |
| resistor_lo_bias | 98.3 | 5.9 |
| device_ptat_a | 360.2 | 21.5 |
| device_ptat_b | 1916.6 | 77.9 |
| device_stack | 620.9 | 26.4 |
| resistor_lo_offset | 63.0 | 3.7 |
| resistor_sense | 136.0 | 6.2 |
| mirror_bias | 2073.6 | 269.0 |
| mirror_mos_pmos7 | 2290.8 | 329.9 |
| mirror_mos_narrow | 85.5 | 7.0 |
| mirror_mos_odd_length | 103.9 | 8.9 |
| mirror_sense | 3073.7 | 180.2 |
| mirror_sink | 235.5 | 22.2 |
| resistor_load | 68.4 | 3.0 |
| routed_pair_load | 7747.1 | 179.7 |

## Not done yet

- Only the sample sizes above are signed off. The sg13_hv, PMOS and cascoded MOS mirrors, the degenerated HBT mirrors and the other resistor and coupler sizes passed DRC and LVS in trial runs only, and have no bench row.
- Mismatch runs only on the pair. The mirror rows have no samples in the specification.
- Wire resistance is not extracted, since the cells are extracted with capacitance only.
