# Micromixer on the schematic

The micromixer's schematic is `blocks/micromixer/micromixer.spice`: the RF coupler, Q1, the Q3 and Q2 mirror, the cascode QC2, the loop QB1 and QB2 with Q1's base bypass, the quad with its LO couplers and bias resistors, the loads, the bias with its PTAT reference, start-up and VLO stack, and the wake-up and power-down sequence. `blocks/micromixer/README.md` lists each part, its cell and its size. The block holds no ideal element.

Every figure below comes from the `signoff run signoff/micromixer.toml` of the clean-clone `.ci/run` of a0c4249 on two cores, on the schematic as committed here and in the CI form, at every corner of the configuration and over 8 mismatch samples at tt, unless a table names another run. The configuration sets reltol to 1e-6 and puts no shunt on any node. CI runs each bench in its CI form, and `make characterise` runs the long form, as `doc/studies/ci-forms.md` describes.

## Benches

| bench | deck | what it does |
|---|---|---|
| twotone | `benches/micromixer/twotone.sp` | the plan's test conditions, 15 ns at the form's fixed step, written out for `benches/micromixer/twotone.py` |
| sparam | `benches/micromixer/sparam.sp` | AC at the RF pin from 50 ohm, LO pins at their bias behind 50 ohm, 21 points from 19.5 GHz to 20.5 GHz |
| powerdown | `benches/micromixer/powerdown.sp` | PD and VCC at the supply with the LO running, mean current from VCC and PD |
| startup | `benches/micromixer/startup.sp` | PD at 0 V while VCC ramps in 10 us and in 100 ns, gain against a settled run and the device scan, checked by `benches/micromixer/startup.py` |
| wakeup | `benches/micromixer/wakeup.sp` | PD falls at 5 ns and rises at 95 ns with the LO and one tone running, wake-up time, device scan, end point and the precharge margin against a copy of the Q3 and Q2 mirror, by `benches/micromixer/wakeup.py` |
| wakeup_abort | `benches/micromixer/wakeup_abort.sp` | PD rises 15 ns after it fell, at tt and slow_cold, device scan and end point |

The post script takes the IF differential signal, the RF pin, the supply current and one VCE column for each npn13G2 group but the PTAT core's eight-unit device from the deck's waveform file. That device sits near 2.1 V at 4 uA to 6 uA a unit, under the row's 10 uA rule, and the deck says so. `vce_max_v` counts every other device at every time of the window, conducting or not, which is stricter than the row's 10 uA rule. The IM3 products stand at least 20 dB above the floor of the empty bins or the script fails, with the generators at 19.0 GHz, 20.0 GHz and 20.1 GHz.

## Operating point

Every bench finds its operating point without node shunts. `signoff/micromixer.toml` sets only reltol to 1e-6, and `tests/test_no_ideal.py` fails on an rshunt option in the configuration or in a bench deck.

The kit's npn13G2 is a VBIC model with self-heating. In ngspice 45 its first Newton step from the usual start, where every junction sits at its critical voltage, returns NaN in the thermal node, and ngspice's junction limiting clears only the first NaN. gmin stepping and source stepping then fail too, which was the failure at slow_hot and in mismatch sample 7 that the 1 Tohm shunts did not mend. No option that we tried changed that, and turning self-heating off would change the devices.

Each bench therefore starts its operating point in two steps.

- `benches/micromixer/start_nodes.inc` gives every node of the block, down to the kit cells' thermal nodes, the value of the running point at tt. `benches/micromixer/start.py` writes it from the sparam bench's `running_point.txt`, and it must be written again when the block changes.
- `benches/micromixer/start_off.inc` marks every npn13G2 of the block off for the first iterations, and the wakeup bench's Q3 copy gets the same from `benches/micromixer/copy_off.inc`.

A guess of the block's own nets alone (39 nodes) left two of the eight tt samples of twotone and the wakeup run at fast_hot without an operating point. With the full guess every operating point of the final run converged, at every corner and in every sample. The wakeup bench runs its settled run before the wake run, since the settled run's operating point with PD low failed at fast_hot and slow_hot when it followed the wake run and a reset. The startup bench starts its ramps from an operating point with VCC at 0 V rather than with uic, whose first time point failed at fast_cold.

## Results

The mode-change issue changed the bias again (the 7:8 sense mirror, sixteen boost fingers, the precharge sink, the off level of the copies), so twotone and sparam ran again in the same run as every other bench.

| figure | tt | slow_hot | fast_cold | fast_hot | slow_cold | 8 samples at tt | limit | least margin |
|---|---|---|---|---|---|---|---|---|
| icc_ma (mA) | 3.861 | 4.541 | 3.289 | 5.814 | 2.664 | 3.489 to 4.252 | ≤ 6 | 0.19 mA at fast_hot |
| gain_db (dB) | 9.24 | 8.66 | 9.56 | 9.53 | 8.69 | 8.91 to 9.41 | ≥ 6 | 2.66 dB at slow_hot |
| iip3_dbm (dBm) | 4.61 | 5.96 | 2.90 | 9.89 | -1.65 | | ≥ -2 | 0.35 dB at slow_cold |
| vce_max_v (V) | 1.110 | 0.890 | 1.142 | 1.005 | 1.059 | | ≤ 1.6, stretch ≤ 1.4 | 0.46 V at fast_cold |
| lo_if_db (dB), stretch | 42.32 | 48.04 | 41.05 | 42.10 | 43.95 | 37.16 to 50.80 | ≥ 40 over 8 samples | missed in samples 4 and 6 |
| floor_margin_db (dB) | 36.2 | 39.7 | 32.0 | 32.7 | 39.7 | | ≥ 20 | 12.0 dB at fast_cold |
| s11_db (dB), sparam | -14.86 | -14.05 | -15.10 | -14.72 | -14.37 | | ≤ -10 | 4.05 dB at slow_hot |

Every operating point converged, slow_hot and sample 7 included, so the rows that had no figure there now have one. The first run of this issue's bias took about 4 % off every copy of the reference, which put IIP3 at -2.29 dBm at slow_cold. The copies' off switch had its gate on PDB, which stops at the logic rail about 1 V under VCC, so it conducted while the block ran. A latch from VCC now drives that gate to VCC, and IIP3 is back at -1.66 dBm.

### IIP3 at slow_cold

IIP3 was the tightest binding row, and the supply current at fast_hot is the next. Each step below was a twotone run at slow_cold, by `signoff sim` or directly in ngspice.

| attempt | bias | Iq at tt | IIP3 at slow_cold | supply at fast_hot |
|---|---|---|---|---|
| 1 | ideal PTAT stand-in | 1.30 mA | -2.35 dBm | 4.87 mA |
| 2 | stand-in, 10 % more current | 1.43 mA | -1.97 dBm | |
| 3 | stand-in | 1.50 mA | -1.64 dBm | 5.60 mA |
| 4 | the drawn PTAT reference, stacks at four fingers | 1.50 mA | -2.63 dBm | 5.78 mA |
| 5 | the drawn reference 4 % higher, stacks at two fingers | 1.55 mA | -2.07 dBm | 5.79 mA |
| 6 | as 5, with RE 75 ohm and the loop's resistors 225 ohm | 1.55 mA | -1.61 dBm | 5.77 mA |

In direct ngspice runs at slow_cold, moving VLO or VCAS by the stack offsets changed IIP3 by under 0.01 dB, so the cold corners were short of current, not of headroom. The drawn reference follows VT ln 8 / R a little more steeply than the ideal one (4.5 % over the law at -40 C and 8.9 % at 125 C, `tests/test_bias.py`), so it gives less current cold and more hot than the stand-in did, and more current at tt would break the supply row at fast_hot. More degeneration gave the margin instead. In direct runs at slow_cold RE of 70 ohm gave -1.76 dBm and 80 ohm -1.46 dBm, with the gain at 9.04 dB and 8.19 dB, and we took 75 ohm. Rin rises by about 8 ohm to 42 ohm to 49 ohm at the port, still inside the window of `doc/studies/iip3/s11-window.md`, and S11 improves. A reference with a flatter temperature law would still give back margin on the supply row.

## Power-down and start-up

`benches/micromixer/powerdown.sp` holds PD and VCC at the corner's supply with the LO running and takes the mean current from VCC and the PD pin over 190 LO periods, 10 ns after the LO starts. `benches/micromixer/startup.sp` holds PD at 0 V and ramps VCC from 0 V, once in 10 us and once in 100 ns, starts the LO and one RF tone 50 ns after the ramp, and compares the gain with a settled run from the operating point in the same deck. `benches/micromixer/startup.py` fails when either ramp's gain lies more than 0.2 dB from the settled gain or the IF stays under 5 mV, and scans every device over both ramps.

| figure | tt | slow_hot | fast_cold | fast_hot | slow_cold | limit |
|---|---|---|---|---|---|---|
| ipd_ua (uA) | 0.00311 | 0.00991 | 0.00168 | 0.0405 | 0.00015 | ≤ 1 |
| gain_db after the 10 us ramp (dB) | 9.243 | 8.657 | 9.561 | 9.527 | 8.727 | ≥ 6 |
| gain_fast_db after the 100 ns ramp (dB) | 9.230 | 8.555 | 9.568 | 9.516 | 8.655 | within 0.2 dB of settled |
| vce_max_v over both ramps (V) | 1.612 | 1.571 | 1.454 | 1.549 | 1.409 | ≤ 1.6 |
| veb_reverse_max_v over both ramps (V) | 0.397 | 0.139 | 0.595 | 0.168 | 0.617 | ≤ 1.0 |
| lv_mos_max_v over both ramps (V) | 0.482 | 0.564 | 0.523 | 0.535 | 0.504 | ≤ 1.65 |
| hv_mos_max_v over both ramps (V) | 3.303 | 3.003 | 3.303 | 3.303 | 3.003 | ≤ 3.3 |

Both ramps converge at every corner now. The ramps start from an operating point at VCC of 0 V instead of uic, and the deck saves its vectors after each reset.

The earlier start-up scan, which gave 1.71 V to 1.86 V VCE, judged a stale current. Its deck saved the device currents before the reset that precedes each ramp, and ngspice then wrote every device current as one value at all time points (50 uA for Q5, `xdut.xquad.xa_1`). So every npn13G2 counted as conducting over the whole ramp. The 1.86 V at slow_hot was Q5 at 68.2 ns into the 100 ns ramp, with VCC at 2.04 V and EA at 0.18 V, while the LO bases stood at 0.39 V and Q5 was off. It no longer reads 1.86 V because the deck saves after each reset and `pismo/measure/scan.py` refuses a current that holds one value at every point. The largest VCE over the ramps is now Q1's as the loop starts at the end of the fast ramp, 1.612 V at tt, 12 mV over the row. The fast ramp used to step up to 1 ns, which read that peak as 1.604 V between time points, and now steps at most 3 ps (`doc/studies/ci-forms.md`). The thick-oxide figure of 3.303 V at the 3.3 V corners is the copies' off latch's pull-down (`xoff_down`), with COPIES_OFF at VCC and PDI pulled about 3 mV under ground, about 1 ns after the tones start at the end of the slow ramp.

The block sleeps at 40 nA at worst, at fast_hot. With PD high the copies' gate sits at VCC and the thick-oxide switches hold every bias node at ground.

## Wake-up and power-down entry

`blocks/micromixer/README.md` gives the sequence state by state and the holder of every node in each state. Every step starts on a level. SENSE releases the holds once the reference is up, the VLO stack's own current releases the loop at seven eighths of its copy, Q1's base then keeps it released, and on entry HARD closes the hard switches once node A, VLO and VCAS have fallen under an NMOS threshold.

`benches/micromixer/wakeup.sp` first runs the settled run from the operating point with PD low, which gives the settled gain. It then starts from the DC power-down point with the LO and one RF tone at -25 dBm running, drops PD at 5 ns with 100 ps edges, raises it again at 95 ns and runs to 190 ns. `benches/micromixer/wakeup.py` takes the gain in 1 ns windows from the PD fall, ends the wake-up time with the last window outside 1 dB of the settled gain, and fails when any of the last ten windows before PD rises is more than 0.2 dB off it. It scans every device over the whole run: VCE where an npn13G2's collector current, averaged over its LO period, passes 10 uA a unit, reverse VEB everywhere, and the largest VGS, VDS or VGD of each MOS class. The run must reach the end point, every npn13G2 base within 10 mV of its DC power-down value averaged over an LO period. It also prints the precharge margin, the least of Q3's conduction level less node A while PRECHARGING is high. A copy of the Q3 and Q2 mirror fed 1 uA a unit gives that level at the corner's process and temperature. `benches/micromixer/wakeup_abort.sp` raises PD 15 ns after it fell, at tt and slow_cold, with the same scan.

The whole `signoff run` on this schematic gave these.

| figure | tt | slow_hot | fast_cold | fast_hot | slow_cold | limit |
|---|---|---|---|---|---|---|
| t_wake_ns (ns) | 26 | 40 | 21 | 24 | 41 | ≤ 50 |
| vce_max_v (V) | 1.865 | 1.721 | 1.849 | 1.931 | 1.612 | ≤ 1.6 |
| device and time of vce_max_v | Q1, 29.0 ns | Q1, 41.1 ns | Q1, 24.9 ns | Q6, 101.1 ns | Q1, 43.2 ns | |
| veb_reverse_max_v (V) | 0.554 | 0.378 | 0.668 | 0.374 | 0.665 | ≤ 1.0 |
| lv_mos_max_v (V) | 0.507 | 0.560 | 0.490 | 0.519 | 0.543 | ≤ 1.65 |
| hv_mos_max_v (V) | 3.852 | 3.499 | 3.849 | 3.770 | 3.577 | ≤ 3.3 |
| precharge_margin_v (V) | 0.309 | 0.259 | 0.269 | 0.296 | 0.185 | ≥ 0.15 |
| t_end_ns after PD rises (ns) | 43.4 | 74.7 | 29.5 | 43.2 | 53.8 | the run's 95 ns |
| abort: vce_max_v, veb_reverse_max_v, hv_mos_max_v (V) | 0.762, 0.538, 3.853 | | | | 0.835, 0.249, 3.581 | 1.6, 1.0, 3.3 |

Every thick-oxide maximum is `xoff_up`, the latch's PMOS on COPIES_OFF, as PD rises. The reverse VEB maximum is the VLO stack's lower diode during entry.

### Attempts on the mode-change rows

Each attempt below is a `signoff sim signoff/micromixer.toml wakeup --schematic` run at every corner, with wakeup_abort at tt and slow_cold where the table says so.

| attempt | change | result |
|---|---|---|
| 1 | The level-ordered sequence: the VL logic rail, PD on the input inverter alone, the 7:8 sense mirror, the precharge sink (an sg13_lv mirror under an sg13_hv cascode), the follower's drain held at VCAS, the LOOP_HOLD clamp, an eight-finger boost | wake-up 39 ns, 33 ns, 55 ns and 34 ns at tt, fast_cold, slow_cold and fast_hot. VCE 2.15 V to 2.80 V on the quad during entry, since node A stayed near 0.78 V after PD rose and Q2 kept copying through QC2. 3.40 V to 3.47 V on the loop hold's copy, as PG's fall coupled LOOP_HOLD 0.14 V under ground. Precharge margin -0.17 V to 0.02 V. No end point at any corner, since HARD's 20 um pull-up took 60 ns to lift it. The settled run failed at slow_hot. |
| 2 | HARD's pull-up 4 um long, HARD holding LOOP_HOLD, an entry sink on node A, a 1 um follower, a 3:3 sink, sixteen boost fingers | Holding LOOP_HOLD low let IZ lift Q1's base before VLO was up, and the quad reached 3.23 V at tt and 3.26 V at fast_cold. At slow_cold the wake-up took 47 ns. |
| 3 | LOOP_HOLD lifted by a weak PMOS from VL instead, HARD's pull-up 8 um, SENSE's switch 4 um, the start-up device 2 um | wake-up 26 ns, 21 ns, 40 ns and 40 ns at tt, fast_cold, slow_cold and slow_hot, entry inside the VCE row. VCE 1.63 V to 1.89 V on Q1 as the loop starts. 3.38 V to 3.40 V on the copies' off switch as PD fell, with PDB pulled 0.1 V under ground. The window closed after Q1 had lifted node A at slow_hot (-0.13 V). No end point at slow_hot and fast_cold, since VCAS stayed up on the stack's diodes. |
| 4 | PD through a resistor and a gate capacitor, the precharge window on LOOP_HOLD's level, an entry sink on VCAS | wake-up 22 ns to 41 ns at four corners. Precharge margin 0.18 V to 0.31 V. VCE 1.63 V to 1.97 V on Q1 as the loop starts. 3.36 V at the 3.3 V corners on the loop hold's copy as PD fell. At slow_hot the gain was still 0.26 dB from settled at 70 ns and creeping up, so PD now rises at 95 ns. |
| 5 | PD rise at 95 ns, the settled run first, in a whole `signoff run` | All five corners converged. No end point at slow_hot, with a quad base 121 mV from its power-down value at 190 ns, since IZ held Q1's base up for 30 ns after PD rose. In the same run IIP3 fell to -2.29 dBm at slow_cold. The copies' off switch had its gate on PDB, which stops at VL about 1 V under VCC, so it conducted while the block ran and took about 4 % off every copy. |
| 6 | The copies' off switch 4 um by 1 um with its gate from a latch from VCC, the VLO sink 0.5 um long, in a whole `signoff run` | IIP3 back at -1.66 dBm. Every corner reached its end point, 29 ns to 75 ns after PD rose. The latch's 1 um pull-down dropped COPIES_OFF so fast as PD rose that it coupled the floating COPIES_ON 0.55 V under ground, 3.85 V on `xoff_up`. |
| 7 | The latch's pull-down on COPIES_OFF weakened to 0.3 um by 1 um | 3.39 V to 3.76 V on `xoff_up`, since PDB's own fall already coupled COPIES_ON 0.2 V under ground. The copies stopped later on entry, and the quad reached 1.86 V to 2.35 V while the bases fell. We went back to attempt 6, which the table above gives. |
| 8 | A second pull-down on COPIES_ON, 1 um by 0.5 um with its gate on COPIES_OFF, so that it holds COPIES_ON from PDB's fall until Xon_up takes it (`doc/studies/excursions.md`), and the boost tie 4 um wide instead of 0.5 um, in a whole `signoff run` | COPIES_ON no longer passed ground, and the thick-oxide maximum fell to 3.357 V at tt, 3.366 V at fast_cold, 3.353 V at fast_hot and 3.063 V at slow_cold, now on the copies' output fingers OUT1 and OUT5 during the wake-up. The abort gave 3.357 V at tt and 3.063 V at slow_cold. The operating point with PD high failed at slow_hot in the powerdown and wakeup benches, after gmin stepping, source stepping and the transient fallback. |
| 9 | As 8, with the second pull-down 0.5 um by 1 um, in a whole `signoff run` | The powerdown bench at slow_hot converged only by the transient fallback, and the wakeup run's operating point with PD high still failed there. |
| 10 | The second pull-down's gate on PDI through an inverter from VL whose 0.15 um by 4 um NMOS falls slowly, instead of on COPIES_OFF, so that the latch keeps its loop, in a whole `signoff run` | The thick-oxide maximum 3.356 V at tt, 3.366 V at fast_cold, 3.350 V at fast_hot, 3.046 V at slow_hot and 3.063 V at slow_cold, on OUT1 and OUT5, and 3.356 V and 3.063 V in the abort. The wakeup run converged at slow_hot only by the transient fallback, and the powerdown bench's operating point failed there. A powerdown run at slow_hot with the 4 um tie alone and the latch of attempt 6 converged. We went back to attempt 6. |

### What stays missed

- npn_vce_wake misses at every corner, by 0.01 V at slow_cold to 0.33 V at fast_hot. At four corners it is Q1 as the loop starts. Before Q1 conducts, EB stands at the LO bases' peak less a VBE at the standing sinks' 1 uA a unit, 2.2 V to 2.3 V at tt, while node A stands at least 0.15 V under Q3's conduction, 0.36 V at tt. IZ charges Q1's base at about 0.5 V/ns, so Q1 passes 10 uA a unit before node A has risen, at 1.87 V VCE at tt. The margin row wants node A under 0.52 V at tt, and Q1 wants it over about 0.65 V, so the two rows pull node A apart while the LO runs. A sink on EA and EB during the window lowers them by only a VBE step of about 0.12 V at 100 uA a unit, and a slower release costs the wake-up time. Neither was run. At fast_hot the largest is the quad during entry, 1.93 V.
- hv_mos_voltage misses by 0.20 V to 0.55 V and abort_hv_mos by 0.28 V to 0.55 V, all on the latch that drives the copies' off switch. Attempts 8 to 10 held COPIES_ON and left 3.35 V to 3.37 V at the 3.3 V corners on the copies' fingers, whose drains PG's fall couples under ground, and met the row at the 3.0 V corners. Each of them broke the operating point with PD high at slow_hot, which converges in attempt 6 only after source stepping, so the PD-high point sits at the edge of convergence. A guess for the latch's nodes at their power-down values, or none for them, did not mend it in powerdown runs at slow_hot with attempt 10. At the 3.3 V corners every PMOS with its source at VCC and its gate at ground, and every device across the supply, stands at exactly 3.3 V in power-down, so any coupled millivolt fails the row. Attempts 3 to 7 moved the worst node from LOOP_HOLD to PDB and then to the latch. A low rail for PMOS gates, about 0.4 V over ground, would keep every such device under 3.3 V. It is not drawn.
- start_up_vce misses by 12 mV with the LO started after the ramp, as the startup bench starts it (1.612 V at tt, Q1 as the loop starts at the end of the fast ramp), for the reason of the first item. With the LO running through the ramp, Q1 starts as in npn_vce_wake and misses by more.
- start_up_hv_mos misses by 3 mV (3.303 V at tt, fast_cold and fast_hot, the latch's pull-down as the tones start after the slow ramp).

We kept no VLO wake level (`doc/studies/wake-level.md`).

## Precharge and node A

The precharge margin is the least over the window of Q3's conduction level less node A. Node A settles where the 1 um follower and the sink of about 30 uA balance, and the window closes as LOOP_HOLD falls through about 1.3 V, before the loop hold lets IZ into Q1's base.

The sparam bench's port impedance gives node A's load at 20.0 GHz. Taking the 2 pF coupler's -j3.98 ohm off it leaves a resistance in parallel with a capacitance, the bottom plate on the pin side counted as if it sat on node A.

| corner | port impedance (ohm) | node A | S11 (dB) | room under 62 fF |
|---|---|---|---|---|
| tt | 44.86 - j16.39 | 48.3 ohm, 45.6 fF | -14.86 | 16.4 fF |
| slow_hot | 46.58 - j18.99 | 51.4 ohm, 49.9 fF | -14.05 | 12.1 fF |
| fast_cold | 42.43 - j14.41 | 45.0 ohm, 43.5 fF | -15.10 | 18.5 fF |
| fast_hot | 41.53 - j14.56 | 44.2 ohm, 45.8 fF | -14.72 | 16.2 fF |
| slow_cold | 47.89 - j18.69 | 52.4 ohm, 46.7 fF | -14.37 | 15.3 fF |

The follower, the cut, the holds, the entry sink and the precharge sink's cascode on node A are kit devices held off in the running state, so these figures include them. The cells' own wiring already exceeds the room in the last column, since `mirror_q3q2`'s IN, which is node A, carries 80.16 fF (`doc/cells/wiring.md`), so S11 misses after extraction before any wiring between the cells.

## Second computations

The first five rows come from the runs with the ideal bias stand-in at Iq 1.5 mA and RE 59 ohm, before the drawn bias and RE 75 ohm replaced them.

| figure | simulated | second computation | agreement |
|---|---|---|---|
| gain at tt | 10.52 dB | (2/π) times one side's load (330 ohm, 1 kohm and 100 fF at 1 GHz, 245.2 ohm) times the current into Rin per pin volt, from the port impedance below: 11.45 dB | the quad's switching at 19 GHz costs 0.93 dB |
| S11 at 20.0 GHz, tt | AC port impedance 38.61 - j12.92 ohm, -14.32 dB | twotone's port impedance at 20.0 GHz with the LO running, 38.47 - j13.08 ohm, -14.20 dB | 0.12 dB |
| IIP3 at tt | 3.37 dBm | closed-form RF stage at Iq 1.5 mA and RE 59 ohm, 10.34 dBm | the block lies 6.97 dB under the RF stage alone, which we read as the quad's share plus the model's error on npn13G2 (-0.3 dB to -0.5 dB at g near 3 in the IIP3 study) |
| icc at tt | 3.868 mA with the stand-in at Iq 1.5 mA | the IIP3 study's DC run drew 3.347 mA at Iq 1.3 mA, so 3.86 mA at 1.5 mA | 0.2 % |
| vce_max at tt | 1.053 V | the study's DC run at tt and 3.3 V, largest VCE at LO balance 1.055 V (the quad) | 2 mV |
| reference current | 23.66 uA, 30.65 uA and 41.02 uA at -40 C, 27 C and 125 C, with the first sized PTAT resistor of 1.86 kohm | VT ln 8 over the same rppd body simulated alone, 22.64 uA, 28.91 uA and 37.66 uA | 4.5 %, 6.0 % and 8.9 % over the law (`tests/test_bias.py` holds 10 %) |

The port impedance gives node A's load too. Taking the coupler's -j3.98 ohm off the AC figure leaves 40.7 ohm in parallel with 45 fF, the bottom plate on the pin side counted as if it sat on node A. That is under the 75 fF of the plan, and `doc/studies/iip3/s11-window.md` keeps -11 dB for Rin from 35.75 ohm to 53.75 ohm even at 75 fF. So the schematic kept S11 at least 3.38 dB under its limit with the stand-in. With the drawn bias and the schematic's cells it keeps it 4.05 dB under at every corner, more than the 1 dB that W5 asks, and the section Precharge and node A gives node A at each corner. With the cells' extracted netlists in their place S11 misses, since their own wiring on node A is more than its room.

## Run time

Each ngspice run uses one thread. In the clean-clone `.ci/run` of a0c4249 on two cores (`taskset -c 0,1`), with two runs at a time and the CI form, a run at tt took these times from its command to its post script's log.

| bench | run at tt | runs in the configuration | all runs |
|---|---|---|---|
| startup | 297 s | 5 | 1570 s |
| wakeup | 256 s | 5 | 1358 s |
| twotone | 100 s | 13, and 5 more for the fault | 1241 s, and 478 s for the fault |
| wakeup_abort | 99 s | 2 | 197 s |
| powerdown | 54 s | 5 | 304 s |
| sparam | under 1 s | 5 | 4 s |

The rows took 2411 s and the fault entry 288 s, and the whole `.ci/run` 46 min 42 s. In the long form a wakeup run at tt took 1039 s and a twotone run 184 s in the clean-clone CI run of c2a526d on six cores. `doc/studies/ci-forms.md` gives the forms and the trial runs that chose them.

## The fault translinear_half_area

`tests/faults/translinear_half_area.patch` halves the signal side of the loop in the schematic, Q1 and Q3 from six units to three with their resistors unchanged, as the IIP3 study chose, and drops the off marks of the removed units from `benches/micromixer/start_off.inc`. The whole `signoff run` on this schematic ran the fault entry.

| figure | design | fault | worst corner |
|---|---|---|---|
| gain_db | 8.69 dB | 8.26 dB | slow_cold |
| iip3_dbm | -1.65 dBm | -1.79 dBm | slow_cold |
| icc_ma | 5.81 mA | 5.46 mA | fast_hot |

The gain falls by 0.36 dB at tt and stays 2.2 dB over its row at every corner, so conversion_gain does not catch the fault, as the study predicted. signoff cannot judge the entry yet in any case, since conversion_gain has no layout to be met on. The miss stays in `signoff/pending` and the design is unchanged.

## Not done

- IIP3 at slow_cold keeps 0.35 dB and the supply at fast_hot 0.19 mA, and the reference with a flatter temperature law is not drawn.
- npn_vce_wake, hv_mos_voltage, abort_hv_mos, start_up_vce and start_up_hv_mos miss on the schematic, each after the attempts above.
- The stretch row lo_if_isolation misses in mismatch samples 4 and 6 (37.17 dB and 38.29 dB against 40 dB).
- The noise bench is not written.
- ipd_ua is not compared with a sum of every device's current in the power-down operating point, only with that operating point's total.
- No layout, so no extracted figure. S11 already misses with the cells' extracted netlists, before any wiring between the cells.
- The crossings ran once on the schematic at c2a526d (`doc/studies/crossings.md`), not on an extracted block.
