# CI forms of the micromixer benches

CI must end within 60 minutes on two cores. The clean-clone `.ci/run` of c2a526d took 101 min 46 s on two cores, and 5437 s of that was `signoff run signoff/micromixer.toml`, whose 45 bench runs and 5 fault runs took about 11500 s of one thread each. So each bench now has two forms. They hold the same decks, rows, corners and samples and differ only in the time-step controls that `benches/micromixer/form_ci.inc` and `benches/micromixer/form_long.inc` set.

## Forms

`signoff/micromixer.toml` includes the CI form. `make characterise` runs the whole configuration with `-D form=long` and moves the run to `build/characterise/micromixer`, so that make never takes its report for CI's.

| bench | CI form | long form |
|---|---|---|
| twotone | fixed step 0.5 ps | fixed step 0.25 ps |
| powerdown | operating point at the configuration's reltol, then a 1 ps step at reltol 1e-4 | the same at reltol 1e-6 and 0.5 ps |
| wakeup, wakeup_abort | reltol 1e-4, steps of at most 3 ps | reltol 1e-6, steps of at most 3 ps |
| startup, fast ramp | reltol 1e-4, steps of at most 3 ps | reltol 1e-6, steps of at most 3 ps |
| startup, slow ramp and settled run | reltol 1e-6, 1 ns step limit | the same |
| sparam | AC, no time step | the same |

The 3 ps limit is in the decks themselves, so it holds in both forms.

## Trial runs

Each trial was one `signoff sim signoff/micromixer.toml BENCH --corner CORNER --schematic --samples 0` on a copy of c2a526d with the deck changed as the table says, against the figures of the c2a526d CI run. Eight trials ran at a time on eight cores, so their times compare with one another and not with a quiet machine.

| trial | corner | result | time |
|---|---|---|---|
| wakeup at reltol 1e-4, 1 ns step limit | tt | the post failed, a window step of 6.15 ps over the 4 ps that the gain resampling allows | 301 s |
| wakeup at reltol 1e-5, 1 ns step limit | tt | the post failed, a window step of 4.04 ps | 573 s |
| wakeup at reltol 1e-4, 3 ps step limit | tt, slow_cold | each voltage within 1.5 mV of the c2a526d run, the wake-up time equal | 253 s, 270 s |
| wakeup at reltol 1e-4, 2 ps step limit | tt | vce_max_v 1.8659 V against 1.8652 V at 3 ps and 1.8664 V at reltol 1e-6 | 362 s |
| wakeup_abort at reltol 1e-4, 1 ns step limit | tt | every figure within 0.4 mV | 155 s |
| startup at reltol 1e-4, 1 ns step limit | tt | the post failed, a step of 7.92 ps in the slow ramp's window | 125 s |
| startup at reltol 1e-4, fast ramp at 3 ps | slow_hot | ngspice stopped in the slow ramp at 8.41 us on a time step too small | 206 s |
| startup fast ramp, reltol 1e-6 and 3 ps | tt | vce_max_v 1.6125 V against 1.6041 V with the 1 ns limit | 406 s |
| startup fast ramp, reltol 1e-4 and 3 ps | tt | vce_max_v 1.6121 V | 266 s |
| startup fast ramp, reltol 1e-4 and 10 ps | tt | vce_max_v 1.6080 V | 189 s |
| twotone at 0.5 ps | tt, slow_cold | IIP3 +0.006 dB and +0.008 dB, gain within 0.0004 dB, floor margin 36.2 dB and 39.7 dB | 106 s, 119 s |
| twotone at 1 ps | tt, slow_cold | IIP3 -0.035 dB and +0.067 dB, floor margin 33.2 dB and 36.8 dB | 75 s, 81 s |
| powerdown at reltol 1e-4 and 1 ps | tt | 0.0031113 uA against 0.0031073 uA | 59 s, 76 s with the operating point run first |

What we took from them:

- The wake-up and start-up scans read each device's peak at the simulated time points, so a step limit bounds how far they read under it. The startup deck's fast ramp had a 1 ns limit and read Q1's peak 8 mV low at tt. Both forms now step at most 3 ps there, and start_up_vce misses by 12 mV at tt rather than 4 mV.
- At reltol 1e-4 the step grows past what the gain resampling allows, so the 3 ps limit holds the windows, not the tolerance.
- The slow ramp does not converge at reltol 1e-4 at slow_hot, so it keeps reltol 1e-6 in both forms.
- Twotone's IIP3 moved 0.07 dB at 1 ps, a fifth of the 0.35 dB margin at slow_cold, and under 0.01 dB at 0.5 ps, which we took.
- The powerdown bench runs its operating point first at the configuration's reltol, so CI keeps the power-down point at reltol 1e-6 at every corner.

## Whole runs

Both forms ran whole on the schematic of 0e1d068, whose decks and block equal those of a0c4249. The CI form is the `signoff run` in the clean-clone `.ci/run` of a0c4249 on two cores, 46 min 42 s in all (`README.md`). The long form is one `make characterise` on six cores (`taskset -c 2-7`), which took 1878 s and ended SIGNOFF OPEN with the same open items. `make ci-forms` writes `doc/studies/ci-forms/figures.md`, every figure of the two runs side by side.

| figure | largest difference, CI form less long form | where |
|---|---|---|
| IIP3 | +0.082 dB | fast_hot, 9.9 dBm against a -2 dBm row |
| IIP3 at the binding corner | +0.008 dB | slow_cold |
| conversion gain | +0.003 dB | fast_cold and three samples |
| supply current | +0.002 mA | fast_hot |
| wake-up scan, VCE | -6.4 mV | fast_hot, npn_vce_wake |
| twotone VCE | -3.7 mV | fast_cold, npn_vce |
| precharge margin | +4.1 mV | slow_hot |
| start-up scan | -0.4 mV | tt, start_up_vce |
| wake-up time | 0 ns | every corner |

The CI form reads a device's peak voltage up to 6.4 mV under the long form, since its steps sample an LO period more coarsely. No row stands that close to its limit in either form, except start_up_vce at tt, which misses by 12 mV in both. A row that comes within that distance of its limit is judged by `make characterise` before its pending row is removed.

In the long form a wakeup run at tt took 914 s, a startup run 332 s and a twotone run 168 s, with six runs at a time.
