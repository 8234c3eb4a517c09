# pismo-cells

pismo-cells is a Python library of IHP SG13G2 layout primitives for SiGe RF work. Each generator draws a layout with klayout.db and writes the SPICE subcircuit that the layout must match, from the same parameters. The first block built from the library is a micromixer down-converter for a 20 GHz receiver with a 1 GHz IF.

## Set-up

On a fresh machine, from the project's root:

```
make          # build every layout and netlist into build/ and sign off what exists
make check    # everything CI runs: the tests, the build, every signoff run and the wiring agreement
make characterise   # the micromixer's benches in their long form, outside CI, into build/characterise/
```

`make` creates a Python environment in `.venv/` with the packages of `pyproject.toml`. Each sign-off run is a file target on its report, `build/signoff/NAME/report.json`, which make renews only when a file under `pismo/`, `cells/`, `benches/`, `blocks/`, `signoff/` or `tests/faults/` is newer. So `make check` right after `make` runs the tests, our own layout measurements and the wiring agreement, and no sign-off run again, while a fresh clone, as in CI, runs each once. A run that fails leaves no report, so the next make runs it again.

| run, on a fresh clone with an empty HOME | commit | cores | time |
|---|---|---|---|
| `make` | 0bd920c | six (`taskset -c 2-7`) | 26 min 57 s |
| `make check` right after it | 0bd920c | six | 48 s |
| `.ci/run` | 0bd920c | two (`taskset -c 0,1`) | 67 min 41 s |
| `.ci/run` | eb53680 | two (`taskset -c 0,1`) | 73 min 5 s |
| `.ci/run` | c2a526d | two (`taskset -c 0,1`) | 101 min 46 s |
| `.ci/run` | a0c4249 | two (`taskset -c 0,1`) | 46 min 42 s |
| `.ci/run` | 0e1d068 | two (`taskset -c 0,1`) | 42 min 53 s |

CI may take 60 minutes on two cores. Since a0c4249 the micromixer's benches run in their CI form, and in that run `signoff run signoff/micromixer.toml` took 2411 s for its rows and 288 s for its fault entry. `doc/studies/ci-forms.md` compares the CI form with the long form, which `make characterise` runs outside CI. The whole of `signoff run signoff/primitives.toml`, the routed test block included, took 38 s on two cores after a build.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC with the kit's KLayout deck, LVS with Magic and Netgen, extraction, and the benches at every corner |
| KLayout, Magic, Netgen, ngspice | run by `signoff` |
| IHP SG13G2 kit under `$PDK_ROOT` | device cells, rules and models |
| Python 3.11 with venv | the generators and tests |

Only a `signoff run` whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make` prints at the end.

## Repository

| path | holds |
|---|---|
| `pismo/` | the library: kit data, the cell type, the npn13G2 array, pair, quad, HBT and MOS mirror, rppd resistor, cap_cmim coupler and guard-ring generators, the router (`route.py`) and the floorplan reader (`floorplan.py`), pictures, the closed-form IIP3 model (`pismo/theory`), the measurements (`pismo/measure`) and our own layout rules (`pismo/rules`) |
| `cells/` | the subcircuits that the generators write, committed and compared with each build |
| `signoff/` | `primitives.toml`, `micromixer.toml`, the locked limits and `pending` |
| `blocks/micromixer/` | the micromixer's hand-written top, bias and power sequence, the script that writes its schematic, and its description |
| `blocks/routed_pair_load/` | the router's test block, its floorplan and its hand-written subcircuit |
| `benches/` | ngspice decks of the primitives' rows and of the micromixer, with the twotone post script |
| `studies/` | study decks and their Makefiles, the IIP3 study in `studies/iip3` with its report `doc/studies/iip3.md`, the VLO wake-level study in `studies/wake-level`, the comparison of the benches' two forms in `studies/ci-forms`, the list of nodes past the rails in `studies/excursions` and the crossings outside CI in `studies/crossings` |
| `tests/` | pytest tests |
| `doc/` | the cell datasheet, cell pictures, the design-review table `doc/design_review.rst`, the micromixer's figures `doc/micromixer.md`, the router `doc/router.md` with its route reports in `doc/routes/`, and study reports |

The cells, their ports and their signed-off figures are in `doc/primitives.md`.

`make check` also runs `make rules`, our own LU.b, wide-metal spacing and guard-ring measurements (`python -m pismo.rules`) on every built GDS, which fail on a violation and on anything they cannot decide. It ends by summing the wiring capacitance of each netlist that `signoff run signoff/primitives.toml` has just extracted, as `doc/cells/wiring.md` does, and fails unless every total equals that run's `wiring_fF` figure within the relative `TOLERANCE` of `pismo/measure/wiring.py`. It fails too when a netlist, the report or a figure is missing or can't be read. Last, it writes the route report of the test block to `build/route/`, with the pair's coupling from the extracted netlist, and `make routes` copies it into `doc/routes/`.
