# npn13G2 primitives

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

## Not done yet

- The pair bench for the stretch row pair_offset is not written, so no cell has been simulated and no mismatch has been run.
- Wire resistance is not extracted, since the cells are extracted with capacitance only.
