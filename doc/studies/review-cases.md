# Review cases 2 to 4

The micromixer's RF stage feeds node A from the RF pin through a 2 pF coupler. Q1 is the common-base device on node A, Q3 the diode and Q2 its mirror under the cascode QC2, and the Gilbert quad Q5 to Q8 switches both currents into two rppd loads. A reviewer filed four cases against the plan in "pismo-cells architecture". We checked cases 2, 3 and 4 with short schematic runs in ngspice on the kit's npn13G2 model, one corner each, before any part of the block is drawn. Case 1 needs the bias reference, which does not exist yet, so we did not run it.

The decks and their Makefile are in `studies/review-cases`. `make -C studies/review-cases all` runs all three in about 40 s, and the targets `case2`, `case3` and `case4` run one each. Each deck prints its figures as `name = value`, and the Makefile collects them in `build/studies/review-cases/<target>.txt`, next to the logs and raw files. Every run uses one thread, fixed time steps and no random draws, and two runs give identical figures.

## Circuit common to the decks

The plan fixes the loop's bias devices at two units or more and S/B at 3 or more. We took the smallest sizes that meet both and gave the quad devices half the signal size, so that at LO balance they run at the signal devices' current density.

| part | study value |
|---|---|
| Q1, Q2, Q3, QC2 | 6 unit npn13G2 each (Nx = 1, repeated instances) |
| QB1, QB2 | 2 units each |
| Q5 to Q8 | 3 units each |
| RL | rppd, w 2 um, l 2.28 um, 330 ohm |
| RE1, RE2, RE3 | rppd, w 4 um, l 0.81 um, 70 ohm |
| loop degeneration | rppd, w 2 um, l 1.35 um, 210 ohm, three times RE |
| coupler | cap_cmim, 36.5 um square, 2.0 pF |
| RF source | 50 ohm at 0 V |

Resistor values are at tt and 27 C. Every substrate terminal is at ground. With this loop Iq is 3 IZ, and the reference stand-in gives IZ 433 uA and Iq 1.30 mA at tt and 27 C.

The wake-up VCE row counts a device only where its collector current exceeds 10 uA. Each unit is one npn13G2 instance, so we apply the threshold to an array's current divided by its unit count.

### Ideal stand-ins

| stand-in | replaces | cases |
|---|---|---|
| ideal PTAT voltage, 91.0 mV at 27 C, across a kit rppd of 210 ohm, copied 1:1 by an ideal current-controlled source | the PTAT reference that supplies IZ | 2, 3, 4 |
| ideal voltage source on the quad bases | the LO bias network | 2, 3 |
| ideal 10 kohm and 1 pF, driven by an ideal step from 2.75 V to 0 V | the LO bias network on PD entry | 4 |
| ideal 1.85 V source, up from the start | the cascode bias | 3 |
| behavioural source, the loop's settled value from a replica loop times a ramp | Q1's base as the loop comes up | 3 |
| behavioural source, the same replica value pulled to 0 V by the PD edge | the loop shutting down | 4 |
| ideal switches, 1 ohm on and 1 Tohm off, to ideal sources | the hold of node A in power-down and the thick-oxide precharge | 3 |
| ideal PD source with 100 ps edges | the PD pin | 3, 4 |

The reference stand-in follows the plan's PTAT current on rppd, so IZ moves with temperature and with the resistor section.

## Case 2, headroom at 3.0 V and -40 C

The case says that at 3.0 V and -40 C Q1's base rises to about 2.02 V, so the quad bases need about 2.94 V to keep Q1's collector above its base. That would leave the LO bias 60 mV and put the quad collectors near 2.67 V, in saturation.

We simulated one stack at VCC 3.0 V with RL, one quad device, Q1 with RE1, node A and the Q3 diode with RE3. The quad device carries all of Q1's current, as at an LO peak, so the load carries Iq as in the block. Q1's base comes from the QB1 and QB2 loop fed by the reference stand-in. We took the operating point with the LO bias at 2.75 V, then swept the LO bias from 2.3 V to 3.0 V in 1 mV steps to find the lowest bias that holds Q1's VCB at zero. The corner is hbt_wcs and res_wcs at -40 C, with 125 C for comparison and 27 C as the case's starting point.

The figures come from `make case2`, which prints them with the prefix `cold_`, `room_` or `hot_`.

| figure | printed name | -40 C | 27 C | 125 C |
|---|---|---|---|---|
| Iq | `iq_ma` | 0.928 mA | 1.198 mA | 1.586 mA |
| Q1 base | `q1_base_v` | 1.884 V | 1.823 V | 1.722 V |
| quad collector | `quad_collector_v` | 2.668 V | 2.571 V | 2.427 V |
| Q1 VCB at 2.75 V LO bias | `q1_vcb_v` | -0.026 V | 0.080 V | 0.250 V |
| quad VCE at 2.75 V LO bias | `quad_vce_v` | 0.810 V | 0.668 V | 0.456 V |
| quad VBC at 2.75 V LO bias | `quad_vbc_v` | 0.082 V | 0.179 V | 0.323 V |
| LO bias for zero Q1 VCB | `lo_bias_needed_v` | 2.776 V | 2.670 V | 2.498 V |
| headroom left for the LO bias | `lo_bias_headroom_v` | 0.224 V | 0.330 V | 0.502 V |
| quad VCE at that bias | `quad_vce_at_needed_v` | 0.784 V | 0.749 V | 0.707 V |
| quad VBC at that bias | `quad_vbc_at_needed_v` | 0.108 V | 0.099 V | 0.070 V |

**Verdict: does not hold.** The corner table runs 3.0 V only at 125 C, as the case says, but the cold case is not the tight one. Q1's base rises by only 61 mV from 27 C to -40 C, to 1.884 V, because the PTAT current falls with temperature while the VBEs rise. The lowest LO bias for zero VCB on Q1 is 2.776 V, which leaves 224 mV of headroom, not 60 mV. At that bias the quad collector is at 2.668 V as the case says, but the quad's VCE is 0.784 V with its base-collector junction forward by only 0.108 V, so the quad does not saturate.

The hot end is tighter for the quad. With one fixed LO bias of 2.75 V, Q1's base-collector junction is forward by 26 mV at -40 C, while at 125 C the quad's VCE falls to 0.456 V with its base-collector junction forward by 0.323 V. The bias that holds Q1's VCB at zero falls by 0.28 V from -40 C to 125 C. The LO bias therefore has to track temperature, and the operating-point study should check the stack at 3.0 V at both ends of the temperature range.

## Case 3, VCE during wake-up

The case says that node A starts near 0 V, that Q1 conducts well above 10 uA while it charges the coupler, and that the quad device and Q1 then share about 3.3 V, so Q1 sees about 1.9 V.

We simulated both sides of the RF stage at tt, 3.3 V and 27 C, with the full quad and both loads. The quad bases sit at an ideal 2.75 V and the cascode base at an ideal 1.85 V from the start. PD falls at 5 ns. Until then an ideal switch holds node A at 0 V. From the PD edge Q1's base ramps from 0 V to the loop's settled value in 3 ns (fast) or in 20 ns (slow). The run lasts 60 ns with a 5 ps step. In the precharged runs the switch holds node A at its running level instead, and three more switches hold Q2's collector and both quad emitter nodes at their running levels. All four switches open at the PD edge.

The running values come from `make case3` and are the same in all four runs.

| figure | printed name | value |
|---|---|---|
| Iq | `fast_running_iq_ma` | 1.30 mA |
| Q1 base | `fast_running_q1_base_v` | 1.811 V |
| node A | `fast_running_node_a_v` | 0.905 V |
| Q2 collector | `fast_running_q2_collector_v` | 1.036 V |
| quad emitter, Q1 side | `fast_running_quad_emitter_v` | 1.936 V |

The next table gives each device's largest VCE while it conducts more than 10 uA per unit, and its time above 1.6 V while conducting. `make case3` prints them as `<run>_<device>_vce_max_v` and `<run>_<device>_over_limit_ns`, for the runs `fast`, `slow`, `fast_precharged` and `slow_precharged`. Q6 and Q8 print the same figures as Q5 and Q7.

| device | fast | slow | fast, precharged | slow, precharged |
|---|---|---|---|---|
| Q1 | 2.349 V, 0.63 ns | 1.998 V, 4.39 ns | 1.565 V, 0 ns | 1.349 V, 0 ns |
| Q2 | 1.486 V, 0 ns | 1.120 V, 0 ns | 1.121 V, 0 ns | 1.121 V, 0 ns |
| Q3 | 0.815 V, 0 ns | 0.815 V, 0 ns | 0.814 V, 0 ns | 0.815 V, 0 ns |
| QC2 | 1.273 V, 0 ns | 0.922 V, 0 ns | 0.903 V, 0 ns | 0.901 V, 0 ns |
| Q5, Q6 | 1.291 V, 0 ns | 1.277 V, 0 ns | 1.279 V, 0 ns | 1.273 V, 0 ns |
| Q7, Q8 | 1.064 V, 0 ns | 1.234 V, 0 ns | 1.274 V, 0 ns | 1.274 V, 0 ns |

`make case3` also prints the following figures, with the same run prefixes.

| figure | printed name | fast | slow | fast, precharged | slow, precharged |
|---|---|---|---|---|---|
| Q1 peak current per unit | `q1_unit_current_peak_ua` | 288 uA | 222 uA | 269 uA | 222 uA |
| quad emitter in power-down | `pd_quad_emitter_v` | 2.400 V | 2.400 V | 1.937 V | 1.937 V |
| quad emitter peak | `quad_emitter_peak_v` | 2.607 V | 2.590 V | 2.512 V | 2.536 V |
| VCC current in power-down | `pd_supply_ma` | 0.14 nA | 0.14 nA | 2.55 mA | 2.55 mA |
| node A hold current in power-down | `pd_node_a_hold_ma` | 0 | 0 | 1.29 mA | 1.29 mA |
| Q1 largest reverse VEB | `q1_reverse_veb_max_v` | 0 V | 0 V | 0.904 V | 0.904 V |

**Verdict: holds.** Q1 conducts more than 10 uA per unit while node A is still near 0 V, and its VCE reaches 2.349 V with the fast ramp and stays above 1.6 V for 0.63 ns. The slow ramp gives 1.998 V for 4.39 ns. Q1 sees more than the case's 1.9 V because the quad emitter node floats at 2.400 V in power-down, and Q1's rising base lifts it further through Q1's base-collector capacitance before Q1 conducts. Q2 stays under 1.6 V, but its 1.486 V with the fast ramp is above the 1.4 V margin row.

The precharge stand-in removes the overstress on the VCE row. Q1 peaks at 1.565 V with the fast ramp and 1.349 V with the slow one, and no device is above 1.6 V. It does not work as drawn, for three reasons.

- Holding the running levels through power-down draws 2.55 mA from VCC, because the quad conducts into its held emitters, and 1.29 mA from the node A hold through Q3. The power-down row allows 1 uA.
- Q1 sits at 0.904 V reverse VEB in power-down with node A held up and its base at 0 V, 0.1 V under BVEBO at tt.
- The quad emitter hold is lost at release. Nothing sinks current from those nodes until Q1 or QC2 conducts, so the Q1 side rises to 2.512 V with the fast ramp and 2.536 V with the slow one, and the fast ramp still leaves Q1 at 1.565 V, above the 1.4 V margin row.

A precharge could still work if applied only in a short window before the wake-up edge, or at levels that keep the quad and Q3 off. We did not simulate either.

## Case 4, reverse VEB on PD entry

The case says that after PD rises the quad emitters stay trapped near 1.9 V while the bases decay with a 10 ns time constant, so reverse VEB is about 0.2 V after 5 ns and about 1.5 V after 20 ns, past BVEBO. A wake-up run with no defined end after PD rises could stop before that.

We simulated Q1's side at tt, 3.3 V and 27 C with both loads, the quad pair Q5 and Q6, Q1 with RE1, and node A with Q3, RE3 and the coupler. The quad bases sit on the LO bias node of the stand-in, and the quad base current through its 10 kohm holds them a little under 2.75 V while running. PD rises at 5 ns with a 100 ps edge. That edge steps the LO bias source to 0 V and pulls Q1's base to 0 V, so the quad emitter node is left with only the junctions of Q5, Q6 and Q1. The run lasts 300 ns past the edge with a 10 ps step, and a DC operating point with PD high gives the power-down values. The case as written has no capacitance on the quad emitter node apart from the devices. Since the routed block will have wiring there, we repeated the run with 5 fF and 10 fF from that node to ground.

In the DC power-down values from `make case4`, the quad base is at 0.4 uV (`dc_power_down_base_v`), the quad emitter at 2.5 uV (`dc_power_down_emitter_v`), and the reverse VEB at 2 uV (`dc_power_down_reverse_veb_v`).

The transient figures come from `make case4`, which prints them with the prefix `wiring_0ff_`, `wiring_5ff_` or `wiring_10ff_`. Times are from the PD edge, and a negative reverse VEB is a forward bias.

| figure | printed name | case as written | 5 fF | 10 fF |
|---|---|---|---|---|
| quad base while running | `running_base_v` | 2.734 V | 2.734 V | 2.734 V |
| quad emitter while running | `running_emitter_v` | 1.920 V | 1.920 V | 1.920 V |
| reverse VEB at 5 ns | `reverse_veb_5ns_v` | -0.115 V | -0.053 V | -0.006 V |
| reverse VEB at 20 ns | `reverse_veb_20ns_v` | 0.594 V | 0.740 V | 0.850 V |
| largest reverse VEB | `reverse_veb_max_v` | 0.811 V | 0.981 V | 1.110 V |
| reverse VEB within 10 mV of its largest | `reverse_veb_within_10mv_of_max_ns` | 51.3 ns | 52.4 ns | 53.1 ns |
| reverse VEB at 300 ns | `reverse_veb_300ns_v` | 0.811 V | 0.981 V | 1.109 V |
| bases within 10 mV of their DC power-down value | `base_within_10mv_ns` | 57.1 ns | 57.2 ns | 57.2 ns |
| Q1 largest reverse VEB | `q1_reverse_veb_max_v` | 0.832 V | 0.832 V | 0.832 V |

**Verdict: does not hold as stated.** On the schematic the quad emitter does not stay near 1.9 V. It follows the falling bases through the quad's base-emitter capacitance, so the reverse VEB is still a forward bias at 5 ns, 0.594 V at 20 ns, and at most 0.811 V, under the 1.0 V BVEBO.

The concern about the run's end is real all the same.

- The reverse VEB comes within 10 mV of its largest value only 51 ns after PD and then stays there for the rest of the run, so a run that ends 20 ns after PD reads 0.22 V low.
- The margin is small. 5 fF on the quad emitter node takes the peak to 0.981 V, and 10 fF takes it to 1.110 V, past BVEBO.

The extracted wake-up run therefore decides this case. With this LO bias network it needs to run at least until the bases are within 10 mV of their power-down value, 57 ns after PD. Q1 also reaches 0.832 V reverse VEB on the same edge, because the coupler holds node A up while Q1's base is pulled to 0 V.

## Not simulated

- Case 1, which needs the bias reference.
- Any corner other than those named above. Case 2 ran only the slow HBT and wcs rppd sections, and cases 3 and 4 ran only at tt.
- LO drive, an RF tone, mismatch, MOS devices and extracted parasitics, apart from the wiring capacitance in case 4.
- The real loop start-up, the LO bias network, the cascode bias, the PD switches and the precharge devices, which are all ideal stand-ins.
- A precharge applied only in a window before the wake-up edge, or at levels that keep the quad and Q3 off.
