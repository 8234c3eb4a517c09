# Micromixer on the schematic

The micromixer's schematic is `blocks/micromixer/micromixer.spice`: the RF coupler, Q1, the Q3 and Q2 mirror, the cascode QC2, the loop QB1 and QB2 with Q1's base bypass, the quad with its LO couplers and bias resistors, the loads, the bias with its PTAT reference, start-up and VLO stack, and the wake-up and power-down sequence. `blocks/micromixer/README.md` lists each part, its cell and its size. The block holds no ideal element.

We ran both RF benches on the schematic with signoff at every corner of `signoff/micromixer.toml` and over 8 mismatch samples at tt:

    signoff sim signoff/micromixer.toml twotone --schematic
    signoff sim signoff/micromixer.toml sparam --schematic

The configuration sets reltol to 1e-6 for every run.

## Benches

| bench | deck | what it does |
|---|---|---|
| twotone | `benches/micromixer/twotone.sp` | the plan's test conditions, 15 ns at 0.25 ps, written out for `benches/micromixer/twotone.py` |
| sparam | `benches/micromixer/sparam.sp` | AC at the RF pin from 50 ohm, LO pins at their bias behind 50 ohm, 21 points from 19.5 GHz to 20.5 GHz |
| powerdown | `benches/micromixer/powerdown.sp` | PD and VCC at the supply with the LO running, mean current from VCC and PD |
| startup | `benches/micromixer/startup.sp` | PD at 0 V while VCC ramps in 10 us and in 100 ns, gain against a settled run and the device scan, checked by `benches/micromixer/startup.py` |
| wakeup | `benches/micromixer/wakeup.sp` | PD falls at 5 ns and rises at 75 ns with the LO and one tone running, wake-up time, device scan and end point by `benches/micromixer/wakeup.py` |
| wakeup_abort | `benches/micromixer/wakeup_abort.sp` | PD rises 15 ns after it fell, at tt and slow_cold, device scan and end point |

The post script takes the IF differential signal, the RF pin, the supply current and one VCE column for each npn13G2 group but the PTAT core's eight-unit device from the deck's waveform file. That device sits near 2.1 V at 4 uA to 6 uA a unit, under the row's 10 uA rule, and the deck says so. `vce_max_v` counts every other device at every time of the window, conducting or not, which is stricter than the row's 10 uA rule. The IM3 products stand at least 20 dB above the floor of the empty bins or the script fails, with the generators at 19.0 GHz, 20.0 GHz and 20.1 GHz.

## Results

The wake-up issue's sequence changed the bias (the VLO stack's sense mirror, VCAS from the stack's tap, one more copy), so we ran twotone again with `signoff sim signoff/micromixer.toml twotone --schematic`. The table gives those runs.

| figure | tt | slow_hot | fast_cold | fast_hot | slow_cold | 8 samples at tt | limit | least margin |
|---|---|---|---|---|---|---|---|---|
| icc_ma (mA) | 3.829 | not converged | 3.263 | 5.766 | 2.643 | 3.602 to 3.978 in 7 | ≤ 6 | 0.23 mA at fast_hot |
| gain_db (dB) | 9.24 | not converged | 9.55 | 9.53 | 8.69 | 8.99 to 9.33 in 7 | ≥ 6 | 2.69 dB at slow_cold |
| iip3_dbm (dBm) | 4.54 | not converged | 2.88 | 9.58 | -1.65 | | ≥ -2 | 0.35 dB at slow_cold |
| vce_max_v (V) | 1.123 | not converged | 1.151 | 1.026 | 1.060 | | ≤ 1.6, stretch ≤ 1.4 | 0.45 V at fast_cold |
| lo_if_db (dB), stretch | 42.03 | not converged | 40.69 | 41.91 | 43.61 | | ≥ 40 over 8 samples | |
| floor_margin_db (dB) | 39.2 | not converged | 34.7 | 35.7 | 42.7 | | ≥ 20 | 14.7 dB at fast_cold |

At slow_hot and in mismatch sample 7 the operating point with PD low does not converge with reltol 1e-6, in twotone and sparam alike, while it does with reltol 1e-4 in a direct ngspice run of the same deck. The levels that the sequence adds hang on followers and latch through Q1's base, and `signoff/micromixer.toml` already puts a 1 Tohm shunt on every node for them. These items stay in `signoff/pending`. S11 is -14.40 dB at worst over the four corners that converge (`signoff run signoff/micromixer.toml`).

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

`benches/micromixer/powerdown.sp` holds PD and VCC at the corner's supply with the LO running and takes the mean current from VCC and the PD pin over 190 LO periods, 10 ns after the LO starts. `benches/micromixer/startup.sp` holds PD at 0 V and ramps VCC from 0 V, once in 10 us and once in 100 ns, starts the LO and one RF tone 50 ns after the ramp, and compares the gain with a settled run from the operating point in the same deck. `benches/micromixer/startup.py` fails when either ramp's gain lies more than 0.2 dB from the settled gain or the IF stays under 5 mV.

    signoff sim signoff/micromixer.toml powerdown --schematic
    signoff sim signoff/micromixer.toml startup --schematic

| figure | tt | slow_hot | fast_cold | fast_hot | slow_cold | limit |
|---|---|---|---|---|---|---|
| ipd_ua (uA) | 0.000199 | 0.00413 | 0.000375 | 0.0125 | 0.000140 | ≤ 1 |
| gain_db after the 10 us ramp (dB) | 9.195 | 8.588 | 9.540 | 9.512 | not measured | ≥ 6 |
| gain_fast_db after the 100 ns ramp (dB) | 9.193 | 8.585 | 9.539 | 9.512 | not measured | within 0.2 dB of settled |
| gain_settled_db (dB) | 9.195 | 8.588 | 9.540 | 9.512 | | |

The table above is from the runs before the wake-up sequence. With it, `signoff run signoff/micromixer.toml` gave these.

| figure | tt | slow_hot | fast_cold | fast_hot | slow_cold | limit |
|---|---|---|---|---|---|---|
| ipd_ua (uA) | 0.00113 | 0.00481 | 0.00129 | 0.0123 | 0.00098 | ≤ 1 |
| gain_db after the 10 us ramp (dB) | 9.239 | 8.651 | not converged | 9.526 | not converged | ≥ 6 |
| vce_max_v over both ramps (V) | 1.713 | 1.856 | | 1.717 | | ≤ 1.6 |
| veb_reverse_max_v over both ramps (V) | 0.469 | 0.145 | | 0.150 | | ≤ 1.0 |
| hv_mos_max_v over both ramps (V) | 3.314 | 3.013 | | 3.312 | | ≤ 3.3 |

The startup runs at fast_cold and slow_cold stop with ngspice's step collapsing during the ramps. While VCC ramps, an npn13G2 reaches 1.71 V to 1.86 V VCE at more than 10 uA a unit, so the start-up scan misses the VCE row that the wake-up from PD meets at tt and slow_cold.

The block sleeps at 12.5 nA at worst, since with PD high the copies' gate sits at VCC and the thick-oxide switches hold every bias node at ground. A DC operating point at tt with PD high and no LO gives 0.2018 nA against the bench's 0.1989 nA.

## Wake-up and power-down entry

`blocks/micromixer/README.md` gives the sequence, state by state. Every step starts on a level: SENSE releases the holds once the reference is up, the VLO stack's own current releases the loop, Q1's base then keeps it released, and on entry HARD closes the hard switches once node A, VLO and VCAS have fallen under an NMOS threshold.

`benches/micromixer/wakeup.sp` starts from the DC power-down point with the LO and one RF tone at -25 dBm running, drops PD at 5 ns with 100 ps edges, raises it again at 75 ns and runs to 170 ns. A second run in the same deck starts from the operating point with PD low and gives the settled gain. `benches/micromixer/wakeup.py` takes the gain in 1 ns windows from the PD fall, ends the wake-up time with the last window outside 1 dB of the settled gain, and fails when any of the last ten windows before PD rises is more than 0.2 dB off it. It then scans every device over the whole run with the device table that `pismo/measure/scan.py` reads from the schematic: VCE where an npn13G2's collector current, averaged over its LO period, passes 10 uA a unit, reverse VEB everywhere, and the largest VGS, VDS or VGD of each MOS class. The run must reach the end point, every npn13G2 base within 10 mV of its DC power-down value averaged over an LO period, and stay there. `benches/micromixer/wakeup_abort.sp` raises PD 15 ns after it fell, at tt and slow_cold, with the same scan. The startup bench now writes both ramps whole and prints the same scan.

    signoff run signoff/micromixer.toml

| figure | tt | slow_hot | fast_cold | fast_hot | slow_cold | limit |
|---|---|---|---|---|---|---|
| t_wake_ns (ns) | 28 | no end point | 24 | 24 | 40 | ≤ 50 |
| vce_max_v (V) | 1.500 | | 2.144 | 1.610 | 1.315 | ≤ 1.6 |
| veb_reverse_max_v (V) | 0.528 | | 0.669 | 0.255 | 0.692 | ≤ 1.0 |
| hv_mos_max_v (V) | 3.462 | | 3.469 | 3.452 | 3.229 | ≤ 3.3 |
| t_end_ns after PD rises (ns) | 57.6 | over 95 | 39.1 | 59.2 | 72.0 | the run's 95 ns |
| abort: vce_max_v, veb_reverse_max_v, hv_mos_max_v (V) | 0.764, 0.486, 3.450 | | | | 0.837, 0.606, 3.159 | 1.6, 1.0, 3.3 |

At slow_hot the run ends at 170 ns with a quad base still 33 mV from its power-down value, so the measurement fails there and gives no figure. The entry is slowest where VLO's sink is weakest.

The wake-up is hardest where the loop starts. At fast_cold the precharge follower lifts node A to about 0.79 V, where Q2 already copies 4 uA to 8 uA a unit. While the boost brings VLO up, QC2 passes that current to the quad's EA side at 11 uA to 14 uA a unit, and the quad then sees 2.14 V VCE (17.5 ns). At fast_hot the loop starts with VLO 0.13 V under its running level, and the quad reaches 1.61 V as Q1's current rises. Both misses stay in `signoff/pending`. A lower precharge level (a wider reference diode or a narrower follower) and a sense mirror nearer one to one are the next steps, and neither is run yet.

The hv_mos_voltage row misses by up to 0.17 V at the 3.3 V corners. The devices are thick-oxide switches and followers whose drain or gate sits on a node that the 100 ps PD edges or PG's swing couple a little over VCC or under ground while nothing holds it, such as LOOP_HOLD and the precharge follower's drain after PD rises. The slow corners, at 3.0 V, stay under 3.3 V. The block holds no sg13_lv device, so the wakeup bench prints no lv_mos_max_v and the lv_mos_voltage row stays unmeasured in `signoff/pending`.

We kept no VLO wake level (`doc/studies/wake-level.md`).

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

The port impedance gives node A's load too. Taking the coupler's -j3.98 ohm off the AC figure leaves 40.7 ohm in parallel with 45 fF, the bottom plate on the pin side counted as if it sat on node A. That is under the 75 fF of the plan, and `doc/studies/iip3/s11-window.md` keeps -11 dB for Rin from 35.75 ohm to 53.75 ohm even at 75 fF. So the schematic kept S11 at least 3.38 dB under its limit with the stand-in, and keeps it 4.40 dB under with the drawn bias and RE 75 ohm at the four corners that converge, more than the 1 dB that W5 asks. slow_hot gives no figure.

## Run time

One twotone run at tt, with the stand-in bias and Iq of 1.3 mA, took 51 s on one thread for 60,000 steps of 0.25 ps (ngspice 45, run directly on the deck). `signoff sim` ran the 13 twotone runs of the table in about 2 minutes on 8 cores. The startup bench is the slowest. One corner took 549 s on one thread at tt, of which the 100 ns ramp took 423 s, so the five corners take about 10 minutes on 8 cores and about 25 minutes on 2.

## The fault translinear_half_area

`tests/faults/translinear_half_area.patch` halves the signal side of the loop in the schematic, Q1 and Q3 from six units to three with their resistors unchanged, as the IIP3 study chose. In a patched copy with the drawn bias, `signoff sim signoff/micromixer.toml twotone --schematic` gave:

| figure | design | fault | worst corner |
|---|---|---|---|
| gain_db | 8.60 dB | 8.16 dB | slow_cold |
| iip3_dbm | -1.61 dBm | -1.79 dBm | slow_cold |
| icc_ma | 5.77 mA | 5.41 mA | fast_hot |
| lo_if_db over 8 samples at tt | 35.90 dB | 22.26 dB | tt |

The gain falls by 0.36 dB at tt and stays 2.2 dB over its row at every corner, so conversion_gain does not catch the fault, as the study predicted. It halves the LO isolation, which only a stretch row measures. signoff cannot judge the entry yet in any case, since conversion_gain has no layout to be met on. The miss stays in `signoff/pending` and the design is unchanged.

## Not done

- IIP3 at slow_cold keeps 0.35 dB, and the reference with a flatter temperature law is not drawn.
- The operating point with PD low does not converge at slow_hot with reltol 1e-6, so twotone, sparam and the settled runs give nothing there.
- npn_vce_wake misses at fast_cold (2.14 V) and fast_hot (1.61 V), hv_mos_voltage misses at every 3.3 V corner, and the start-up ramps put 1.71 V to 1.86 V on an npn13G2. The wakeup run at slow_hot does not reach its end point in 170 ns.
- The noise bench is not written.
- ipd_ua is not compared with a sum of every device's current in the power-down operating point, only with that operating point's total.
- No layout, so no extracted figure.
- The crossings outside CI were not run.
