# Router

The router, `pismo/route.py`, wires the labelled pins of placed primitives into a block. A floorplan names the placed cells, the nets with their kinds and the guarded groups, and `pismo/floorplan.py` builds the block from it. The first routed block is the test block `routed_pair_load`, which `signoff run signoff/primitives.toml` signs off beside the primitives.

## Design

Routes run on a track grid over Metal2 to Metal5. Each layer runs one way, Metal2 and Metal4 horizontal and Metal3 and Metal5 vertical, so two nets that cross always do so on different layers, joined to their own tracks by vias. The track pitch is the wire width plus its space. A via sits on a track square as wide as the wire, so every via landing holds the metal area rule by itself.

- **Order.** Nets are routed in the order that the floorplan gives. Before any route, every pin of every net gets its access, so that no early route walls in a later pin.
- **Access.** A pin is reached by a via stack at its centre, from the pin's layer up to a routing layer, and a short jog on that layer to the nearest free track. Layers above the pin are tried first, then the pin's own layer, where the pin's own metal is no obstacle.
- **Search.** Each net grows as a tree. A* finds the cheapest way from the next pin to the tree, where a track costs one and a via three, so a route on a free grid is the shortest in tracks. Nothing is drawn until every net is routed, so a failure leaves the layout as it was.
- **Obstacles.** Every shape of the placed cells on Metal1 to TopMetal1 and on the via layers is an obstacle, with a halo of the wire's space and at least Mn.e, 0.6 um beside a shape wider than 10 um (Mn.f), and TM1.b on TopMetal1.
- **Differential pairs.** The two pins of each end must mirror each other about one horizontal or vertical axis. The grid is set so that the first pair's axis lies midway between two tracks, and the router routes the positive net on its own side of the axis, taking a track only where its mirror image is free for the negative net. The negative net is the mirror image, so both have the same geometry and length. After routing, a pair whose lengths differ by more than one track is an error.
- **Supply straps.** A supply net has a strap on TopMetal1 at a given line, `{y = ...}` horizontal or `{x = ...}` vertical, long enough to reach over all its pins. Each pin routes to the tree or to a Metal5 track under the strap, where a TopVia1 lands. The landing pad is wider than a track, so the eight tracks around it stay empty.
- **Errors.** A net that cannot be routed raises `RouteError`, which names the net and the pin that is walled in. Where a search from a pin fails, the pin whose side of the wall holds fewer free tracks is named.

## Parameters

The router refuses a value just under each rule that it uses.

| parameter | default | least | rule |
|---|---|---|---|
| `width` | 0.40 um | 0.38 um | the side of a lone via landing that holds Mn.d, 0.144 um2 |
| `space` | 0.24 um | 0.21 um, 0.24 um beside lines over 0.39 um | Mn.b, Mn.e |
| `strap_width` | 2.0 um | 1.64 um | TM1.a |
| `strap_space` | 1.64 um | 1.64 um | TM1.b |

Widths are whole multiples of 10 nm and spaces of 5 nm, so every edge lies on the grid.

## Floorplan

A floorplan is a TOML file, such as `blocks/routed_pair_load/floorplan.toml`.

| table | key | meaning |
|---|---|---|
| top | `cell`, `ports` | the block's name and its ports in the order of its subcircuit |
| `[router]` | `width`, `space`, `strap_width`, `strap_space`, `margin` | router parameters, and how far the routing area reaches past the cells |
| `[[place]]` | `name`, `cell`, `at`, `mirror` | a catalogue cell at a point on the 5 nm grid, mirrored about the x axis when asked |
| `[[guard]]` | `name`, `kind`, `around` | a p+ substrate ring around the named instances, whose pin is `NAME.SUB` |
| `[[net]]` | `name`, `kind`, `pins`, `partner`, `strap` | `differential`, `signal` or `supply`, with pins as `INSTANCE.PIN` |

Every port is labelled on its first pin. The primitives' own labels are taken out of their copies, and copies of a kit cell that equal the first are merged into it. `pismo build` writes the block's GDS and `build/floorplan/CELL.json`, which holds the guarded groups in block coordinates for our guard-ring check, the nets, and the route report. A block's subcircuit is written by hand beside its floorplan, not by the build.

## The test block

`routed_pair_load` is the library's 2:2 npn13G2 pair `pair_npn` on the 6:6 HBT mirror `mirror_hbt`, with two 8 kohm rppd loads, `resistor_load`, and a substrate ring around all four. The loads are placed mirror images about the axis between the pair's collector pins, so OUTP and OUTN route as a mirrored pair. VCC has a vertical strap left of the loads and GND a horizontal one under the mirror.

| port | net |
|---|---|
| INP, INN | the pair's bases |
| OUTP, OUTN | the pair's collectors and the loads |
| IREF | the mirror's input |
| VCC | the loads' top ends |
| GND | the mirror's emitters, every ring and the substrate |

![routed_pair_load](routed_pair_load.png)

The DC bench `benches/primitives/routed.sp` feeds 150 uA into IREF and holds both bases 1.0 V under VCC. It prints the output common-mode voltage and the tail current, which the configuration holds as stretch rows with no limit. The figures are from `signoff run signoff/primitives.toml` on the extracted block.

| corner | VCC V | vcm_v | itail_ua |
|---|---|---|---|
| tt | 3.3 | 2.694 | 151.74 |
| slow_hot | 3.0 | 2.330 | 150.36 |
| fast_cold | 3.3 | 2.757 | 151.89 |
| fast_hot | 3.3 | 2.738 | 153.07 |

By hand, the mirror copies 150 uA into the tail and each load drops half of it, so the common mode at tt is 3.3 V - 8000.9 ohm x 75 uA = 2.700 V. `tests/test_routed_block.py` holds the schematic's figures to 150 uA within 3 % and to that common mode within 20 mV.

The route report, `doc/routes/routed_pair_load.md`, is written by `make routes` from the floorplan and the extracted netlist. OUTP and OUTN are 19.39 um each, a difference of 0, and couple by 6.64 fF, of which 6.46 fF lies inside the pair cell between its collector tracks. DRC, LVS and extraction pass, and the block measures 7747 um2 with 179.7 fF of wiring.

## Run time

On one core (`taskset -c 7`), routing the test block's eight nets takes 0.31 s, and `python -m pismo build routed_pair_load` takes 1.1 s with the generators. `studies/router/scale.py` routes a block of two pin columns 40 um apart, where each net crosses every other.

| nets | routing s | wire um | vias |
|---|---|---|---|
| 8 | 0.29 | 387.8 | 46 |
| 32 | 5.09 | 2314.2 | 190 |

Four times the nets took 17.5 times as long, close to the square of the count, since the block grows with the nets and each search covers more of it.

## Planted fault

`routed_drop_via` is a patch, `tests/faults/routed_drop_via.patch`, that leaves out the lowest via of the access stack at the mirror's OUT pin. Its `[[fault]]` entry rebuilds the block and must fail LVS of `routed_pair_load`. In the sign-off run LVS finds the tail net split from the mirror's collector.

## Limits

- A wire 0.4 um wide carries 0.8 mA on Metal2 to Metal5 at 2 mA/um, and each via is one cut of 0.4 mA. The router has no wider wires or via arrays yet, so a net that carries more needs them first.
- A pair's pins must mirror each other about one axis. Pairs whose axes do not fall midway between tracks of the grid that the first pair set are refused.
- TopMetal1 is used only for straps, and a strap does not yet keep away from the MIM layer of a coupler below it.
