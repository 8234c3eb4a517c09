# IIP3 of the RF stages and the micromixer's operating point

We derived the third-order input intercept of the Gilbert RF stage and of the micromixer RF stage in closed form, checked both against ngspice with an ideal exponential device, ran the same grid with the kit's npn13G2 and reported its deviation from the model without a bound, and chose the micromixer's operating point from them with a DC and AC run of the stack at every corner. The model is `pismo/theory/iip3.py`, the two-tone measurement is `pismo/measure/twotone.py`, and the decks and scripts are in `studies/iip3`.

| command | makes |
|---|---|
| `make -C studies/iip3 ideal` | `doc/studies/iip3/grid-ideal.md` |
| `make -C studies/iip3 npn13g2` | `doc/studies/iip3/grid-npn13g2.md` |
| `make -C studies/iip3 slope` | `doc/studies/iip3/slope.md` |
| `make -C studies/iip3 normal` | `doc/studies/iip3/operating-point-normal.md` |
| `make -C studies/iip3 bias_half` | `doc/studies/iip3/operating-point-bias_half.md` |
| `make -C studies/iip3 signal_half` | `doc/studies/iip3/operating-point-signal_half.md` |
| `make -C studies/iip3 window` | `doc/studies/iip3/s11-window.md` |

`make -C studies/iip3 all` runs all seven, in about 3 minutes on 8 cores. Every figure below comes from one of these tables, and each table's first line names the command that wrote it. The tests in `tests/test_iip3.py` run three points of the ideal grid on every CI run.

The French DEA report on the SiGe microwave mixer ("Design and integration of a microwave mixer in Si/SiGe technology for space applications", chapter 2, section III) derives both intercepts, but its equations did not survive text conversion, so we derived them again below.

## Derivation

Both stages are written as the source voltage E in terms of the output current, E = A1 x + A3 x^3 with x a normalised output. Inverting gives x = b1 E + b3 E^3 with b1 = 1/A1 and b3 = -A3/A1^4. Two tones of amplitude A give IM3 products of (3/4) |b3| A^3 against fundamentals of b1 A, so they meet at

    A_IIP3^2 = (4/3) |b1/b3| = (4/3) A1^3 / |A3|

in source voltage amplitude. The available power of that amplitude from a source Rg is A^2/(8 Rg).

### Gilbert RF stage

A differential pair with tail current I0 = 2 Iq and an emitter resistor RE on each side, driven across its bases. With x = (IC1 - IC2)/I0 the emitter currents are I0 (1 ± x)/2, and the loop through both base-emitter junctions and both resistors gives

    v = VT ln((1 + x)/(1 - x)) + RE I0 x = 2 VT artanh(x) + RE I0 x.

With artanh(x) = x + x^3/3 + ..., A1 = 2 VT + RE I0 and A3 = 2 VT/3. For RE = 0 this is the tanh law x = tanh(v/2VT), and the intercept is (4/3) (2VT)^3/(2VT/3) = 16 VT^2, that is 4 VT. The source carries only base current, which adds Rg/(2 (β + 1)) to RE. The differential input resistance is 2 (β + 1) (RE + 2 VT/I0).

### Micromixer RF stage

Q1 and Q3 carry I1 = Iq (1 + u) and I3 = Iq (1 + w), each through RE. The base of Q1 is held by QB1 and QB2, so the sum of the two VBE and the two resistor drops is constant:

    ln((1 + u)(1 + w)) + g (u + w) = 0,    g = RE Iq/VT.

The input current into node A is I3 - I1 = Iq x with x = w - u. Q2 mirrors Q3 with the same degeneration, so I2 = I3 and the output current I2 - I1 equals the input current exactly. Exchanging u and w changes the sign of x only, so s = u + w is even in x. To second order, with u w = (s^2 - x^2)/4,

    s - x^2/4 + g s = 0,   s = x^2/(4 (1 + g)),   w = (s + x)/2 = x/2 + x^2/(8 (1 + g)).

Node A sits at VBE3 + RE I3, so its excursion is vA/VT = ln(1 + w) + g w = (1 + g) w - w^2/2 + w^3/3. Substituting w:

- the x term is (1 + g)/2,
- the x^2 terms are 1/8 - 1/8 = 0,
- the x^3 term is -1/(16 (1 + g)) + 1/24 = (2g - 1)/(48 (1 + g)).

The source adds Rg Iq x, so

    E/VT = ((1 + g)/2 + Rg Iq/VT) x + (2g - 1)/(48 (1 + g)) x^3.

The input resistance is VT (1 + g)/(2 Iq) = (RE + VT/Iq)/2. The cubic term is negative below g = 1/2 and positive above it, and at g = 1/2 it vanishes and the model's intercept is unbounded, where fifth-order terms take over. For g = 0 and a matched source, Rg Iq/VT = 1/2, so A1 = 1, A3 = -1/48 and the intercept is VT sqrt(64) = 8 VT.

### Cascade

A second stage of intercept P2 behind a first stage of intercept P1 and power gain G gives 1/P = 1/P1 + G/P2, with powers in mW. The model's `cascade` takes and returns dBm.

## Model against ngspice

`micromixer.cir` drives node A from two coherent tones at 20.0 GHz and 20.1 GHz behind 50 ohm and a 10 pF coupler, with the loop's bias devices at a third of the signal area, three times the degeneration and Iz = Iq/3. `gilbert.cir` drives the pair from 50 ohm on each side with an ideal tail. Both hold the collectors at fixed voltages through ammeters and take the differential collector current. The ideal device is a Gummel-Poon model with no resistances or Early effect and a beta of 1e9. The kit device is six npn13G2 units (Nx = 1) per signal device at hbt_typ. Each point runs 15 ns at a 0.25 ps step with reltol 1e-6, and the measurement takes the 10 ns window after 5 ns of settling. Each tone sits 45 dB under the model's intercept and never above -25 dBm, so that fifth-order terms move the products by less than 0.05 dB.

The grid is Iq of 0.5, 1, 1.3, 2 and 3 mA against g of 0, 0.25, 0.4, 0.5, 0.6, 0.75, 1, 2, 3.5, 5 and 8, 110 points for each device.

| stage | device | points judged | largest \|measured - model\| | least IM3 over floor |
|---|---|---|---|---|
| micromixer | ideal | 40 | 0.22 dB (0.5 mA, g 8) | 29.8 dB |
| Gilbert | ideal | 55 | 0.02 dB | 130.9 dB |

The micromixer points with g between 0.25 and 0.75 are not judged, because the cubic term there is small and fifth-order terms set IM3. They still measured, with intercepts between 16 dBm and 44 dBm at the null against the model's unbounded one. Every judged point lies within the 0.5 dB tolerance.

With the npn13G2 the deviation is reported, not judged.

| stage | g | measured - model |
|---|---|---|
| micromixer | 2 to 8 | -0.32 dB to -1.48 dB |
| micromixer | 0 to 1 | -6.70 dB to +9.08 dB |
| Gilbert | 2 to 8 | -0.31 dB to +3.10 dB |
| Gilbert | 0 to 1 | +1.14 dB to +6.59 dB |

The kit device adds its own series resistance to RE. At the design point the DC run gives Rin = 43.8 ohm against 39.45 ohm from RE and VT/Iq, about 8.7 ohm more per device. That moves the micromixer's null to a smaller g on the resistor, which is why the kit device lies far above the model at g = 0.25 and far below it at g = 0.6. For the Gilbert pair the added degeneration raises the intercept most at high current and small g, as the table shows. We did not separate the kit device's resistances from its capacitances at 20 GHz, so the 0.3 dB to 1.5 dB shortfall at large g is reported without a cause.

### Slope

At the design point (Iq 1.3 mA, RE 59 ohm) at -25 dBm and -35 dBm per tone, IM3 moves 3.014 dB per dB with the ideal device and 3.024 dB per dB with npn13G2. The intercepts are 8.84 dBm and 8.91 dBm with the ideal device and 8.45 dBm and 8.58 dBm with npn13G2, against 8.93 dBm from the model. IM3 stands 75 dB or more over the floor at -25 dBm and 55 dB or more at -35 dBm, so the 20 dB floor rule holds with reltol 1e-6 for the RF stage alone.

## Operating point

`operating_point.cir` is the stack at schematic level with kit devices: the RF stage, the loop, QC2, the quad, both loads, the VLO and VCAS stacks and the quad base resistors, with the 2 pF coupler and a 50 ohm source on the RF pin. The reference is a stand-in. An ideal PTAT voltage across four loop resistors in series gives IZ/4, and ideal current-controlled sources draw it from VCC once for the reference branch, four times for IZ and once for each stack. The LO is a DC steering source in series with each quad base resistor, 0 V at balance and ±0.224 V at the LO's peak, the open-circuit amplitude of -6 dBm from 2 x 50 ohm. Each corner runs at 3.0 V and at 3.3 V.

| part | value |
|---|---|
| Iq | 1.30 mA at tt and 27 C |
| RE1, RE2, RE3 | 59 ohm, rppd w 4 um, l 0.64 um, g = 2.97 on the resistor |
| RL | 330 ohm, rppd w 2 um, l 2.28 um |
| Q1, Q2, Q3, QC2 (S) | 6 units each |
| QB1, QB2 (B) | 2 units each, S/B = 3 |
| loop degeneration | 177 ohm, three times RE, rppd w 2 um, l 1.095 um |
| IZ | Iq/3 = 0.433 mA, mirrored 1:4 from a 0.108 mA reference branch |
| quad Q5 to Q8 | 3 units each |
| VLO stack | three 1-unit diodes, each over 708 ohm, and 354 ohm more, fed with IZ/4 |
| VCAS stack | two 1-unit diodes, each over 708 ohm, fed with IZ/4 |
| quad base resistors | 2.0 kohm, rppd w 1 um, l 7.47 um |
| coupler | cap_cmim, 36.5 um square, 2.0 pF |

RE is 59 ohm, not the plan's 70 ohm, because the kit device's own resistance raised Rin to 49.3 ohm with 70 ohm, off the centre of the S11 window. The block's schematic later took Iq to 1.55 mA and RE to 75 ohm, since its IIP3 at slow_cold, with the quad and the drawn bias, needed both (`doc/micromixer.md`). The stacks copy the loop at a quarter of its current with one-unit diodes and four times its resistors, so VCAS follows Q1's base and VLO follows it plus one VBE. The extra 354 ohm in the VLO stack keeps Q1's collector at or above its base at LO balance at every corner.

### Budget lines

The figures are from `doc/studies/iip3/operating-point-normal.md`.

| line | budget | figure | where | result |
|---|---|---|---|---|
| supply current (DR7) | ≤ 6 mA | 4.85 mA | fast_hot | met |
| supply current | about Iq (2 + B/S) + 0.3 mA = 3.33 mA | 3.35 mA | tt | met |
| S11 on the schematic, 75 fF on node A (DR9) | 1 dB under the -10 dB limit | -11.33 dB | slow_cold | met |
| S11 with 24 fF of wiring on top (DR9) | ≤ -10 dB | -9.40 dB | slow_cold | missed by 0.60 dB |
| largest npn13G2 VCE (DR1, DR11) | ≤ 1.6 V, stretch ≤ 1.4 V | 1.14 V, QC2 at the LO peak | fast_cold and slow_cold | met |
| Q1 VCB at LO balance (DR11) | ≥ 0 V | +8 mV | slow_hot 3.0 V | met |
| quad VBC at the LO peak | no budget line | forward by 0.32 V | slow_cold 3.0 V | reported |
| load drop at 3.0 V | near 0.6 V | 0.57 V | slow_hot | met |
| paper conversion gain | ≥ 6 dB | 8.53 dB | slow_hot 3.0 V | met on paper |
| model IIP3 of the RF stage | ≥ -2 dBm for the block | 6.15 dBm | slow_cold | met by the RF stage alone |

The paper gain is (2/π) times the RF stage's differential current at 20 GHz per volt on the RF pin, with the quad steered, times one side's load at 1 GHz (RL, 1 kohm and 100 fF). It counts the coupler and node A's capacitance but not the quad's switching at 19 GHz, which the twotone bench will add. Rin runs from 39.9 ohm (fast_hot) to 47.8 ohm (slow_cold), following rppd.

### S11 window

With 75 fF on node A and the 2 pF coupler, the RC model of the port (`doc/studies/iip3/s11-window.md`) keeps S11 under -11 dB from 19.5 GHz to 20.5 GHz for Rin from 35.75 ohm to 53.75 ohm, with the best Rin at 43.75 ohm. The AC run at tt, with Rin at 43.8 ohm, gives -11.54 dB against the model's -11.62 dB. The AC run measures the devices' and the coupler's own capacitance on node A (13.5 fF to 21 fF) and fills the rest of the 75 fF with a stand-in, so that each corner sees exactly the budget.

The 24 fF of wiring that the plan allows on top does not fit. From the same model, node A must hold no more than 82 fF in all for -11 dB and 96 fF for -10 dB at the best Rin, with a 2 pF coupler. A 4 pF coupler raises these to 88 fF and 102 fF. The layout must therefore keep node A under 96 fF after extraction, or the schematic's 75 fF must shrink, and we record the 0.60 dB miss here until the RF core settles which.

### Headroom

Every device of both collector paths stays between 0.54 V and 1.14 V VCE at both supplies in all five corners. The tightest point is the quad at the LO peak at 3.0 V, at 0.54 V VCE (fast_hot) with its base-collector junction forward by at most 0.32 V (slow_cold). At 3.3 V the quad's base-collector junction is reverse or forward by under 20 mV.

The PMOS copy that feeds the VLO stack has the least room. VCC - VLO is 0.236 V at slow_cold and 3.0 V, so that copy must work with about 0.24 V across it. This is for the bias issue to meet.

## Fault prediction

The fault translinear_half_area halves the emitter units of the loop. We ran the stack with each version at every corner (`operating-point-bias_half.md` and `operating-point-signal_half.md`).

| figure | design | bias side halved (QB1, QB2 at 1 unit) | signal side halved (Q1, Q3 at 3 units) |
|---|---|---|---|
| I1 at tt | 1.296 mA | 1.595 mA (+23 %) | 1.028 mA (-21 %) |
| I2 at tt | 1.295 mA | 1.593 mA | 1.297 mA |
| Rin at tt | 43.8 ohm | 41.9 ohm | 50.3 ohm |
| paper gain at tt | 9.38 dB | 9.91 dB (+0.53 dB) | 9.20 dB (-0.18 dB) |
| least paper gain, any corner | 8.53 dB | 9.13 dB | 8.34 dB |
| supply at fast_hot | 4.85 mA | 5.69 mA | 4.47 mA |
| S11 on the schematic, worst | -11.33 dB | -11.43 dB | -10.84 dB |
| least quad VCE at the LO peak, 3.0 V | 0.54 V | 0.43 V | 0.54 V |
| largest quad VBC at the LO peak, 3.0 V | 0.32 V | 0.39 V | 0.32 V |
| largest load drop | 0.57 V | 0.72 V | 0.58 V |

Halving the bias side raises Iq by 23 %, not 2 times, because the loop's degeneration takes up most of the area step. The gain rises by 0.5 dB. The larger load drop takes 0.11 V from the quad, which is then forward by 0.39 V at the LO peak at 3.0 V, short of deep saturation. Halving the signal side lowers I1 by 21 %, while Q2, which keeps six units, mirrors the three-unit Q3 at about 1.26 to 1, so I2 stays near 1.3 mA and the stage loses its balance. The gain falls by only 0.2 dB.

Neither version is predicted to fail conversion_gain, whose least paper figure stays above 8.3 dB against 6 dB. The fault entry will plant the signal-side version. It moves the gain in the direction that the row guards, and it also unbalances I1 and I2, which moves S11 by 0.5 dB and the DC at the quad, so its simulated result tells more about the block than a gain rise would. We expect the entry to pass the gain row, and that miss will be recorded from its simulated result. The design is not changed to catch it.

## What was not run

- The stack's reference and current copies are ideal stand-ins, and the LO is a DC steering source, so the supply current leaves out the mirrors' own overhead and the headroom leaves out the LO's swing on the collectors.
- No transient of the whole stack was run here. Gain and IIP3 of the block come from the twotone bench of the RF core.
- Mismatch was not run.
