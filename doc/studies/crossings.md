# Crossings of the micromixer's ranges

The specification holds the micromixer from 3.0 V to 3.3 V and from -40 C to 125 C junction. Its corners in `signoff/micromixer.limits.toml`, with slow_cold from `signoff/micromixer.toml`, pair slow devices with low supply and fast devices with high supply, and take the passives and the HBT from the same side as the MOS. We ran the schematic `blocks/micromixer/micromixer.spice` once at the four points below, which those corners leave out, on every bench that CI runs at every corner.

| corner | MOS | res, cap, hbt | VCC | junction | crossing |
|---|---|---|---|---|---|
| cross_slow_cold_3v3 | ss | wcs | 3.3 V | -40 C | slow and cold at the high supply |
| cross_fast_hot_3v0 | ff | bcs | 3.0 V | 125 C | fast and hot at the low supply |
| cross_ss_bcs | ss | bcs | 3.0 V | -40 C | slow MOS against fast passives and HBT |
| cross_ff_wcs | ff | wcs | 3.3 V | 125 C | fast MOS against slow passives and HBT |

The slow and cold crossing at 3.0 V is slow_cold itself, which CI runs. We chose the supply and temperature of the last two as follows.

- cross_ss_bcs sits at 3.0 V and -40 C, where slow_cold sits. The stack has its least headroom there (architecture, Budgets, Headroom), and ss raises every MOS threshold, so the bias copies and the precharge follower have the least room there too. The case that bcs passives make worse, the supply current hot at 3.3 V, is the fast_hot corner with the same passives.
- cross_ff_wcs sits at 3.3 V and 125 C. Fast MOS is the leakage case of the power-down row, which the architecture budgets at 3.3 V and 125 C. The thick-oxide row is tightest at 3.3 V, and the thin-oxide rating is given at 125 C.

## How it was run

For these runs the study configuration included the locked limits, copied the [library], [spice] and [[bench]] parts of `signoff/micromixer.toml` unchanged (reltol 1e-6, the start files that the decks include, the post scripts), and added the four corners. It now includes `signoff/micromixer.toml` itself and adds only its name and the four corners, and the Makefile passes `-D form=long`, since the benches have had a CI form and a long form since these runs (`doc/studies/ci-forms.md`). The long form's decks equal those of c2a526d but for the startup bench's fast ramp, which steps at most 3 ps, and the powerdown bench's operating point, which runs alone first. `make -C studies/crossings -j3 -k` runs one `signoff sim studies/crossings/micromixer.toml BENCH --corner CORNER --schematic -D form=long --samples 0 -j 1` for each corner and bench, each into its own folder `build/studies/crossings/CORNER.BENCH/`, and keeps what it printed in `build/studies/crossings/CORNER.BENCH.txt`. Each ngspice run uses one thread. Three run at a time, and two runs of the same bench never overlap.

Every figure below comes from one such run of that Makefile at commit c2a526d, with `studies/crossings/` added and not committed, on ngspice-45 and signoff 1.6c. signoff judged the rows of the locked table. We held the rows that `signoff/micromixer.toml` adds (start_up_*, precharge_margin) by hand against the limits written there, since the study configuration of these runs did not include them. The configuration as committed includes them.

Every operating point converged and every transient ran to its end at all four crossings. The block starts from the supply, wakes, settles to its gain and returns to its power-down point at each of them. Sixteen of the twenty logs hold ngspice's note that the temperature limiting received NaN, the first Newton step that `doc/micromixer.md` describes, and each of those runs recovered from it.

## Results

### sparam

| row | figure | limit | cross_slow_cold_3v3 | cross_fast_hot_3v0 | cross_ss_bcs | cross_ff_wcs | result |
|---|---|---|---|---|---|---|---|
| s11 | s11_db (dB) | ≤ -10 | -14.40 | -14.72 | -15.16 | -14.09 | met at all four |
| no row | port impedance at 20.0 GHz (ohm) | | 47.82 - j18.60 | 41.73 - j14.72 | 42.62 - j14.42 | 46.32 - j18.77 | |

### twotone

| row | figure | limit | cross_slow_cold_3v3 | cross_fast_hot_3v0 | cross_ss_bcs | cross_ff_wcs | result |
|---|---|---|---|---|---|---|---|
| supply_current | icc_ma (mA) | ≤ 6 | 2.709 | 5.602 | 3.203 | 4.789 | met at all four |
| conversion_gain | gain_db (dB) | ≥ 6 | 8.74 | 9.48 | 9.51 | 8.76 | met at all four |
| iip3 | iip3_dbm (dBm) | ≥ -2 | -1.45 | 9.56 | 2.48 | 6.40 | met at all four |
| no row | iip3_low_dbm, iip3_high_dbm (dBm) | | -1.45, -1.45 | 10.18, 9.56 | 2.49, 2.48 | 7.05, 6.40 | |
| npn_vce | vce_max_v (V) | ≤ 1.6 | 1.164 | 0.919 | 1.059 | 1.125 | met at all four |
| npn_vce_margin, stretch | vce_max_v (V) | ≤ 1.4 | 1.164 | 0.919 | 1.059 | 1.125 | met at all four |
| lo_if_isolation, stretch | lo_if_db (dB) | ≥ 40 over 8 samples | 43.80 | 42.43 | 41.02 | 49.09 | not judged, since no samples were run |
| the bench's floor | floor_margin_db (dB) | ≥ 20 | 42.6 | 37.1 | 35.2 | 40.7 | held at all four |
| no row | port impedance at 20.0 GHz (ohm) | | 47.68 - j18.77 | 41.72 - j14.80 | 42.64 - j14.54 | 46.19 - j18.86 | |

The two-tone port impedance with the LO running lies within 0.14 ohm real and 0.17 ohm imaginary of the AC figure at each crossing. IIP3 keeps 0.55 dB at cross_slow_cold_3v3, more than the 0.35 dB that slow_cold keeps at 3.0 V in the whole run of `doc/micromixer.md`. The supply current at cross_fast_hot_3v0 stays under the 5.81 mA of fast_hot at 3.3 V in that run.

### powerdown

| row | figure | limit | cross_slow_cold_3v3 | cross_fast_hot_3v0 | cross_ss_bcs | cross_ff_wcs | result |
|---|---|---|---|---|---|---|---|
| power_down_current | ipd_ua (uA) | ≤ 1 | 0.00019 | 0.0275 | 0.00014 | 0.0403 | met at all four |

### startup

| row | figure | limit | cross_slow_cold_3v3 | cross_fast_hot_3v0 | cross_ss_bcs | cross_ff_wcs | result |
|---|---|---|---|---|---|---|---|
| start_up_gain | gain_db after the 10 us ramp (dB) | ≥ 6 | 8.767 | 9.472 | 9.519 | 8.759 | met at all four |
| the bench's agreement | gain_fast_db after the 100 ns ramp (dB) | within 0.2 dB of the settled gain | 8.733 | 9.438 | 9.499 | 8.722 | held at all four |
| no row | gain_settled_db (dB) | | 8.766 | 9.472 | 9.519 | 8.759 | |
| start_up_vce | vce_max_v (V) | ≤ 1.6 | 1.492 | 1.531 | 1.491 | 1.549 | met at all four |
| start_up_veb_reverse | veb_reverse_max_v (V) | ≤ 1.0 | 0.618 | 0.172 | 0.570 | 0.170 | met at all four |
| start_up_lv_mos | lv_mos_max_v (V) | ≤ 1.65 | 0.506 | 0.541 | 0.520 | 0.497 | met at all four |
| start_up_hv_mos | hv_mos_max_v (V) | ≤ 3.3 | 3.3034 | 3.0029 | 3.0033 | 3.3032 | missed at cross_slow_cold_3v3 and cross_ff_wcs |

### wakeup

| row | figure | limit | cross_slow_cold_3v3 | cross_fast_hot_3v0 | cross_ss_bcs | cross_ff_wcs | result |
|---|---|---|---|---|---|---|---|
| wake_up | t_wake_ns (ns) | ≤ 50 | 32 | 29 | 32 | 29 | met at all four |
| npn_vce_wake | vce_max_v (V) | ≤ 1.6 | 1.771 | 1.734 | 1.673 | 1.957 | missed at all four |
| npn_veb_reverse | veb_reverse_max_v (V) | ≤ 1.0 | 0.669 | 0.367 | 0.651 | 0.393 | met at all four |
| lv_mos_voltage | lv_mos_max_v (V) | ≤ 1.65 | 0.560 | 0.511 | 0.553 | 0.482 | met at all four |
| hv_mos_voltage | hv_mos_max_v (V) | ≤ 3.3 | 3.896 | 3.449 | 3.576 | 3.769 | missed at all four |
| precharge_margin | precharge_margin_v (V) | ≥ 0.15 | 0.258 | 0.274 | 0.203 | 0.305 | met at all four |
| the bench's end point | t_end_ns after PD rises (ns) | within the run's 95 ns | 45.95 | 49.53 | 47.06 | 51.63 | reached at all four |

## Misses

Three rows miss, each of them a row that already misses at the configured corners, for the same reasons. The device and time come from each run's `post.log`. We read the node voltages at that time from the run's waveform file.

| row | corner | figure | device and time | at that time |
|---|---|---|---|---|
| npn_vce_wake | cross_slow_cold_3v3 | 1.771 V | Q1 (`xdut.xq1`), 34.04 ns | EB 2.30 V, node A 0.52 V, Q3's conduction level 0.77 V |
| npn_vce_wake | cross_fast_hot_3v0 | 1.734 V | Q1, 30.33 ns | EB 1.95 V, node A 0.20 V, Q3's conduction level 0.52 V |
| npn_vce_wake | cross_ss_bcs | 1.673 V | Q1, 35.68 ns | EB 2.22 V, node A 0.54 V, Q3's conduction level 0.75 V |
| npn_vce_wake | cross_ff_wcs | 1.957 V | Q6 (`xdut.xquad.xb_1`), 101.30 ns | IFN 3.29 V, EA 1.34 V, LOBN 2.00 V, VLO 1.55 V |
| hv_mos_voltage | cross_slow_cold_3v3 | 3.896 V | `xdut.xbias.xoff_up`, 96.17 ns | COPIES_ON -0.60 V, VCC 3.3 V |
| hv_mos_voltage | cross_fast_hot_3v0 | 3.449 V | `xoff_up`, 96.26 ns | COPIES_ON -0.45 V, VCC 3.0 V |
| hv_mos_voltage | cross_ss_bcs | 3.576 V | `xoff_up`, 96.32 ns | COPIES_ON -0.58 V, VCC 3.0 V |
| hv_mos_voltage | cross_ff_wcs | 3.769 V | `xoff_up`, 96.18 ns | COPIES_ON -0.47 V, VCC 3.3 V |
| start_up_hv_mos | cross_slow_cold_3v3 | 3.3034 V | `xdut.xbias.xoff_down`, 10050.69 ns | COPIES_OFF 3.2999 V, PDI -3.5 mV |
| start_up_hv_mos | cross_ff_wcs | 3.3032 V | `xoff_down`, 10056.69 ns | COPIES_OFF 3.2999 V, PDI -3.3 mV |

- **npn_vce_wake.** At three crossings it is Q1 as the loop starts, as in "What stays missed" of `doc/micromixer.md`. EB stands at 1.95 V to 2.30 V while node A stands 0.21 V to 0.32 V under Q3's conduction, so Q1 passes 10 uA a unit at 1.67 V to 1.77 V. At cross_ff_wcs the largest is Q6 during entry, as at fast_hot. Its collector stays near VCC while EA is still at 1.34 V and the LO swing on the falling bases keeps it conducting. With the scan's rule applied to each device alone, Q1 reaches 1.784 V at 29.69 ns there too, and the quad during entry also passes the row at cross_fast_hot_3v0, 1.628 V at 101.88 ns, under Q1's figure. cross_ff_wcs gives the largest figure of this row that we have seen, over the 1.938 V of fast_hot in the whole run of `doc/micromixer.md`.
- **hv_mos_voltage.** At every crossing it is the PMOS of the copies' off latch whose gate is COPIES_ON, about 1.2 ns after PD starts to rise. COPIES_OFF falls fast enough to couple COPIES_ON 0.45 V to 0.60 V under ground, so the device sees VCC plus that undershoot from gate to source. The row misses at 3.0 V too, as at slow_hot and slow_cold in the whole run of `doc/micromixer.md`, since the undershoot alone is larger than the 0.3 V between a 3.0 V supply and the rating. cross_slow_cold_3v3 gives the largest figure of this row that we have seen, over the 3.852 V of tt in that run.
- **start_up_hv_mos.** At the two 3.3 V crossings the latch's pull-down sees 3.3 V from COPIES_OFF to a PDI pulled about 3.5 mV under ground, about 1 ns and 7 ns after the tones start, 50 ns after the 10 us ramp ended. `doc/micromixer.md` gives the same device at 3.303 V at tt, fast_cold and fast_hot. At the 3.0 V crossings the same device stands at 3.003 V, under the row.

We changed nothing in the design, so every miss stays a miss.

## For signoff/pending

The crossings are not corners of `signoff/micromixer.toml`, so no pending key under micromixer reaches them, and the locked list admits no new key. The row `crossings:run` stays in `signoff/pending` with these misses in its reason, since the block still misses at the crossings and has no extracted netlist.

Once the design meets these rows, cross_ff_wcs and cross_slow_cold_3v3 should become corners of `signoff/micromixer.toml`, since they set the worst figures of npn_vce_wake and hv_mos_voltage.

## Run times

Each time runs from the run's command to its last log, with up to three runs at a time on a machine whose other cores were busy. The whole `make -j3` took 66 min 17 s, and the four wakeup runs in a row set it.

| bench | cross_slow_cold_3v3 | cross_fast_hot_3v0 | cross_ss_bcs | cross_ff_wcs |
|---|---|---|---|---|
| sparam | 2 s | under 1 s | 2 s | under 1 s |
| twotone | 182 s | 169 s | 171 s | 171 s |
| powerdown | 119 s | 136 s | 97 s | 106 s |
| startup | 330 s | 237 s | 263 s | 242 s |
| wakeup | 987 s | 1042 s | 953 s | 992 s |

## Not run

- wakeup_abort, whose rows name tt and slow_cold only.
- The mismatch samples (`--samples 0`), so conversion_gain_mismatch and lo_if_isolation have no figure here.
- The noise bench, which does not exist, and the extracted netlist, which does not exist yet.
- The other points of each crossing, among them cross_ff_wcs at -40 C, where wcs rppd gives the least current and so the least IIP3, and cross_ss_bcs at 3.3 V and 125 C.
