# Micromixer

The micromixer is the first block built from the library. Its circuit, ports, specification, corners and budgets are those of the project's architecture note ("pismo-cells architecture", sections The micromixer and Budgets). The block is not built yet. This note holds the rules that the design and its benches take on from the second design review, so that they stand beside the schematic when it is written.

## Start-up

- The bias reference starts on PD's level, not on its edge. With PD tied low, a supply that ramps from 0 V must bring the block to its settled gain.
- The startup bench holds PD at 0 V and ramps VCC from 0 V at every corner, once fast and once slow. It prints `gain_db` from the IF amplitude after the slower ramp, and fails when that gain differs by more than 0.2 dB from the settled gain of an operating-point run in the same deck.

## Wake-up

- In power-down node A has nothing holding it up, so Q1 must not conduct while its collector sits near the quad emitter level and its emitter near 0 V. A precharge of node A, Q2's collector and the quad emitters is one way. It must not be held through power-down, where it draws current from VCC and reverse-biases Q1's base-emitter junction.
- The wakeup bench runs on after PD rises until every npn13G2 base is within 10 mV of its DC power-down value, and its measurement fails if that is not reached.

## Corners

`signoff/micromixer.toml` adds the corner slow_cold (ss, wcs passives and HBT, 3.0 V, -40 C) to the locked four. The LO bias that keeps Q1's collector above its base moves by about 0.28 V over temperature at 3.0 V (`make -C studies/review-cases case2`), so the block holds every row there too.
