# Design review table

This table answers the findings of the first design review ("Design review of the first plan", rows DR1 to DR11) and the cases of the second review (R1 to R4). Each row names the test or run that answers it and its status at this commit. Only the npn13G2 unit, pair and quad cells exist so far, so most answers wait for the block, its benches and the studies, and each of those is a row of `signoff/pending`.

## First review

| id | finding | answered by | status |
|---|---|---|---|
| DR1 | two devices share the supply during wake-up | row npn_vce_wake of the wakeup bench on the extracted block, with QC2 in Q2's path | open, the block and its wakeup bench are not built; R3 shows that the cascode alone is not enough |
| DR2 | thin-oxide devices and PD overstressed, unseen | rows lv_mos_voltage and hv_mos_voltage of the wakeup bench, and the sg13_hv variant of the MOS mirror | open, the MOS mirror, the block and its wakeup bench are not built |
| DR3 | power-down entry never simulated | row npn_veb_reverse of the wakeup bench, which drives PD high again after settling | open, the wakeup bench is not built; R4 sets how long it must run on |
| DR4 | wake-up judged against its own end state | the wakeup bench's measurement, which takes the settled gain from an operating-point run in the same deck and fails when the last ten windows differ from it by more than 0.2 dB, with a test on the review's 35 ns case | open, the wakeup bench and its measurement are not written |
| DR5 | removing the guard ring cannot fail LU.b | our own guard-ring check, reading the guarded groups from the floorplan, and the fault guard_ring_removed; our LU.b script tested on an sg13_lv NMOS group | open, the checks are not written. The ring generator exists, and `tests/test_rings.py` shows every drawn ring closed around its devices and a ring with one side removed open |
| DR6 | the translinear fault moves the gain up | the IIP3 study's fault prediction for the bias and signal sides of the loop, then the fault entry translinear_half_area | open, the study and the block are not built |
| DR7 | supply budget misses the resistor corner | the operating point of the IIP3 study at fast_hot, then row supply_current of the twotone bench | open, the study and the twotone bench are not built |
| DR8 | IIP3 unmeasurable at -30 dBm | the two-tone measurement with its floor rule, tones at -25 dBm, reltol and vntol in the configuration, the 3:1 slope in the study, and one extracted run timed | open, the measurement and the study are not written |
| DR9 | S11 budget leaves out the coupler | the coupler of at least 2 pF and Rin near 45 ohm in the operating-point study, then row s11 of the sparam bench | open, the study and the sparam bench are not built |
| DR10 | signoff refuses the S11 figure as printed | `as_printed = ["s11_db"]` on the sparam bench | open, the sparam bench is not written |
| DR11 | Q1 runs near saturation in steady state | separate cascode biases for the collectors of Q1 and Q2, and the operating-point study of every node at 3.0 V and 3.3 V | open, the study is not built; R2 adds the corner slow_cold |

## Second review

The runs behind R2 to R4 are in `docs/studies/review-cases.md`, made by `make -C studies/review-cases all` on schematic stand-ins at one corner each. R1 was judged from the plan alone.

| id | case | what we found | status |
|---|---|---|---|
| R1 | a PTAT reference with a zero-current state can stay dead when VCC ramps with PD tied low, and no bench starts that way | it holds for the plan. Every running bench starts from an operating point or from a PD edge | the start-up must act on PD's level. Row start_up_gain of a startup bench is in `signoff/micromixer.toml` and pending |
| R2 | the stack has no headroom at 3.0 V and -40 C, which no corner runs | the case's figures do not hold. Q1's base reaches 1.884 V and the LO bias keeps 224 mV. With a fixed 2.75 V LO bias, Q1's base-collector junction is forward by 26 mV at -40 C and the quad's by 0.323 V at 125 C | we keep the corner slow_cold (ss, wcs, 3.0 V, -40 C) in `signoff/micromixer.toml`, since the LO bias must track temperature and no locked corner checks it cold at 3.0 V |
| R3 | during wake-up node A starts near 0 V, so Q1 and the quad share the supply | it holds. Q1 reaches 2.349 V VCE while conducting with a 3 ns base ramp and 1.998 V with a 20 ns ramp. An ideal precharge of node A, Q2's collector and the quad emitters keeps every VCE under 1.6 V, but held through power-down it draws 2.55 mA and puts 0.904 V of reverse VEB on Q1 | the block must bring node A up without a held precharge. Pending under npn_vce_wake |
| R4 | the wake-up run has no defined end after PD rises, so it can miss reverse VEB breakdown | the case's figures do not hold, since the quad emitters follow the falling bases. Its point does. The reverse VEB peaks 51 ns after PD at 0.811 V, and at 1.110 V with 10 fF on the quad emitter node | the wakeup bench must run on until every npn13G2 base is within 10 mV of its power-down value and fail otherwise. Pending under npn_veb_reverse |
