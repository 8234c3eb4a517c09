# Micromixer RF core on the schematic

The micromixer's schematic is `blocks/micromixer/micromixer.spice`: the RF coupler, Q1, the Q3 and Q2 mirror, the cascode QC2, the loop QB1 and QB2 with Q1's base bypass, the quad with its LO couplers and bias resistors, the loads, and the held-off power-down devices on node A, EA, EB, Q2's collector and Q1's base. `blocks/micromixer/README.md` lists each part, its cell and its size. The bias is an ideal stand-in until the bias issue, so these figures are of the RF core on ideal bias.

We ran both benches on the schematic with signoff at every corner of `signoff/micromixer.toml` and over 8 mismatch samples at tt:

    signoff sim signoff/micromixer.toml twotone --schematic
    signoff sim signoff/micromixer.toml sparam --schematic

The configuration sets reltol to 1e-6 for every run.

## Benches

| bench | deck | what it does |
|---|---|---|
| twotone | `benches/micromixer/twotone.sp` | the plan's test conditions, 15 ns at 0.25 ps, written out for `benches/micromixer/twotone.py` |
| sparam | `benches/micromixer/sparam.sp` | AC at the RF pin from 50 ohm, LO pins at their bias behind 50 ohm, 21 points from 19.5 GHz to 20.5 GHz |

The post script takes the IF differential signal, the RF pin, the supply current and one VCE column for each npn13G2 group from the deck's waveform file. `vce_max_v` counts every device at every time of the window, conducting or not, which is stricter than the row's 10 uA rule. The IM3 products stand at least 20 dB above the floor of the empty bins or the script fails, with the generators at 19.0 GHz, 20.0 GHz and 20.1 GHz.

## Results

| figure | tt | slow_hot | fast_cold | fast_hot | slow_cold | 8 samples at tt | limit | least margin |
|---|---|---|---|---|---|---|---|---|
| icc_ma (mA) | 3.868 | 4.743 | 3.229 | 5.604 | 2.778 | 3.730 to 3.944 | ≤ 6 | 0.40 mA at fast_hot |
| gain_db (dB) | 10.52 | 10.04 | 10.79 | 10.86 | 9.96 | 10.27 to 10.59 | ≥ 6 | 3.96 dB at slow_cold |
| iip3_dbm (dBm) | 3.37 | 6.08 | 0.77 | 8.28 | -1.64 | 2.92 to 3.68 | ≥ -2 | 0.36 dB at slow_cold |
| s11_db (dB) | -14.23 | -14.12 | -13.96 | -13.38 | -14.67 | | ≤ -10 | 3.38 dB at fast_hot |
| vce_max_v (V) | 1.053 | 0.959 | 1.104 | 0.982 | 1.100 | 1.046 to 1.068 | ≤ 1.6, stretch ≤ 1.4 | 0.30 V to the stretch at fast_cold |
| lo_if_db (dB), stretch | 35.42 | 37.48 | 34.03 | 34.05 | 36.78 | 32.45 to 40.69 | ≥ 40 over 8 samples | missed by 7.55 dB |
| floor_margin_db (dB) | 40.5 | 42.6 | 37.5 | 41.5 | 42.6 | 38.2 to 40.9 | ≥ 20 | 17.5 dB at fast_cold |

Every binding row that the two benches measure is met on the schematic at every corner and sample. The stretch row lo_if_isolation is missed. Over the 8 samples it spreads from 32.5 dB to 40.7 dB, so mismatch sets most of it, and we did not separate its causes. The rows stay in `signoff/pending` until the layout is drawn and extracted.

IIP3 is the tightest binding row. At the study's Iq of 1.3 mA it read -2.35 dBm at slow_cold, a miss by 0.35 dB, so the stand-in now gives 1.5 mA at tt. In direct ngspice runs of the twotone deck at slow_cold, 10 % more current gave -1.97 dBm and 20 % more gave -1.25 dBm, while taking the VLO stack's 354 ohm offset out moved it by under 0.01 dB. So the cold corners are short of current, not of headroom.

## Second computations

| figure | simulated | second computation | agreement |
|---|---|---|---|
| gain at tt | 10.52 dB | (2/π) times one side's load (330 ohm, 1 kohm and 100 fF at 1 GHz, 245.2 ohm) times the current into Rin per pin volt, from the port impedance below: 11.45 dB | the quad's switching at 19 GHz costs 0.93 dB |
| S11 at 20.0 GHz, tt | AC port impedance 38.61 - j12.92 ohm, -14.32 dB | twotone's port impedance at 20.0 GHz with the LO running, 38.47 - j13.08 ohm, -14.20 dB | 0.12 dB |
| IIP3 at tt | 3.37 dBm | closed-form RF stage at Iq 1.5 mA and RE 59 ohm, 10.34 dBm | the block lies 6.97 dB under the RF stage alone, which we read as the quad's share plus the model's error on npn13G2 (-0.3 dB to -0.5 dB at g near 3 in the IIP3 study) |
| icc at tt | 3.868 mA | the IIP3 study's DC run drew 3.347 mA at Iq 1.3 mA, so 3.86 mA at 1.5 mA | 0.2 % |
| vce_max at tt | 1.053 V | the study's DC run at tt and 3.3 V, largest VCE at LO balance 1.055 V (the quad) | 2 mV |

The port impedance gives node A's load too. Taking the coupler's -j3.98 ohm off the AC figure leaves 40.7 ohm in parallel with 45 fF, the bottom plate on the pin side counted as if it sat on node A. That is under the 75 fF of the plan, and `doc/studies/iip3/s11-window.md` keeps -11 dB for Rin from 35.75 ohm to 53.75 ohm even at 75 fF. So the schematic keeps S11 at least 3.38 dB under its limit, more than the 1 dB that W5 asks.

## Run time

One twotone run at tt, with the study's Iq of 1.3 mA, took 51 s on one thread for 60,000 steps of 0.25 ps (ngspice 45, run directly on the deck). `signoff sim` ran the 13 twotone runs of the table in 1 min 53 s on 8 cores. A whole `signoff run signoff/micromixer.toml` with the fault entry took about 3 minutes here.

## The fault translinear_half_area

`tests/faults/translinear_half_area.patch` halves the signal side of the loop in the schematic, Q1 and Q3 from six units to three with their resistors unchanged, as the IIP3 study chose. In a patched copy, `signoff sim signoff/micromixer.toml twotone --schematic` gave:

| figure | design | fault | worst corner |
|---|---|---|---|
| gain_db | 9.96 dB | 9.41 dB | slow_cold |
| iip3_dbm | -1.64 dBm | -2.07 dBm | slow_cold |
| icc_ma | 5.60 mA | 5.20 mA | fast_hot |
| lo_if_db over 8 samples | 32.45 dB | 20.60 dB | tt |

The gain falls by 0.47 dB at tt and stays 3.4 dB over its row, so conversion_gain does not catch the fault, as the study predicted. The fault entry fails the iip3 row, by 0.07 dB, and halves the LO isolation. signoff cannot judge the entry yet in any case, since conversion_gain has no layout to be met on. The miss stays in `signoff/pending` and the design is unchanged.

## Not done

- The bias is ideal and PD drives nothing. The wakeup, powerdown, startup and noise benches are not written.
- No layout, so no extracted figure.
- The crossings outside CI were not run.
