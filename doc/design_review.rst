Design review table
===================

This table answers every finding of the project's four design reviews of the micromixer plan: the first review (DR1 to DR11, "Design review of the first plan"), the second review's cases (R1 to R4), the review of the wake-up revision (W1 to W5) and the review of the level-ordered wake-up (L1 to L5). Each row names the test or run that answers it and its status at this commit. The primitives, the IIP3 study and the block's schematic with its bias, its wake-up and power-down sequence and every bench but noise exist, so most answers now wait for the layout, and each open answer is a row of ``signoff/pending``.

The review of the wake-up revision judged each of its findings serious or minor, and the W rows carry that judgement. The first two reviews gave no severity, so we judged the DR and R rows by one rule.

- **serious**: in the block as planned, the case breaks a binding row or a device rating, keeps a binding row from being judged, or lets a check pass a block that fails one.
- **minor**: the case moves a budget, a study or the reach of a check, and no binding row or rating is broken by it.

The runs behind R2 to R4 are in ``doc/studies/review-cases.md``, made by ``make -C studies/review-cases all`` on schematic stand-ins at one corner each. The IIP3 study's runs are in ``doc/studies/iip3.md``, made by ``make -C studies/iip3 all`` on the stack with kit devices and an ideal reference at five corners and two supplies. R1 was judged from the plan alone. The wake-up figures below come from ``signoff run signoff/micromixer.toml`` on the schematic at the five corners, given in ``doc/micromixer.md``, and the wake level from ``make -C studies/wake-level`` (``doc/studies/wake-level.md``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 22 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - DR1
     - During wake-up only the quad device and Q2 carry current between RL and RE2. At 100 uA the resistive drops are about 40 mV, so one VCE is at least 1.63 V at 3.3 V.
     - serious
     - The cascode QC2 puts three junction devices in every collector path, with its base up before IZ is released. R3 shows that this alone is not enough, and W1 and W2 add the precharge, the standing sinks and the sequenced entry.
     - The IIP3 study's DC run for the running state, then row npn_vce_wake of the wakeup bench, on the schematic at every corner and then on the extracted block.
     - open. In the running state the study holds every VCE of the stack at or under 1.14 V at 3.0 V and 3.3 V in five corners. The wakeup bench on the schematic misses at every corner, 1.61 V to 1.87 V on Q1 as the loop starts and 1.94 V on the quad during entry at fast_hot (``doc/micromixer.md``).
   * - DR2
     - PD at VCC on an sg13_lv gate gives 3.3 V against 1.65 V, and an lv PMOS feeding IZ sees 3.3 V in power-down against a BVDSS of 2.2 V. Nothing scanned MOS voltages.
     - serious
     - The MOS mirror gets sg13_hv variants, PD drives only thick-oxide gates, lv devices sit under cascodes, and the supply stops at 3.3 V.
     - Rows lv_mos_voltage and hv_mos_voltage of the wakeup bench, and the sg13_hv variants of the MOS mirror generator.
     - open. The block's one sg13_lv device is the precharge sink's mirror under an sg13_hv cascode, and the wakeup bench reads 0.49 V to 0.56 V on it, met. PD reaches only the input inverter. hv_mos_voltage misses at every corner, 3.50 V to 3.85 V, on the latch that drives the copies' off switch.
   * - DR3
     - On PD rising the quad bases are pulled to 0 V while the quad emitter node floats near 1.5 V to 2 V, so the reverse VEB passes the 1.0 V BVEBO.
     - serious
     - The wakeup bench drives PD high again after settling and scans the whole run. R4 and W4 set where the run ends.
     - Row npn_veb_reverse of the wakeup bench.
     - open. The wakeup bench drives PD high at 95 ns and runs on to the end point, which every corner reaches. Reverse VEB: at most 0.67 V at fast_cold, met. The layout is not drawn.
   * - DR4
     - A gain that starts 50 % low with a 35 ns time constant, run to 60 ns, reads 31.8 ns against its own last windows but needs 53.4 ns to come within 1 dB of its final gain. A reference that never starts also reads a short time.
     - serious
     - The settled gain comes from an operating-point run in the same deck, and the measurement fails when the last ten windows differ from it by more than 0.2 dB.
     - Tests of the wake-up measurement on the review's 35 ns case and on a block that never starts, then row wake_up of the wakeup bench.
     - open. ``tests/test_wakeup.py`` reads 53 ns on the review's case against the reference run, where its own last windows give 32 ns, fails the whole measurement on the 0.2 dB rule, and fails a block that never starts. The wakeup bench: 21 ns to 41 ns at every corner. The layout is not drawn.
   * - DR5
     - The kit's npn13G2 cell carries an uncontacted p+ ring that the deck counts as a substrate tie, so LU.b and LVS pass with or without our guard ring.
     - minor
     - The fault guard_ring_removed names our own guard-ring check, which reads the guarded groups from the floorplan. Our LU.b script is tested on an sg13_lv NMOS group, which has no tie of its own.
     - Our guard-ring check with the fault guard_ring_removed, and the LU.b script's tests. ``tests/test_rings.py`` already shows every drawn ring closed and a ring with one side removed open.
     - open. ``make rules`` runs our LU.b, wide-metal and guard-ring measurements on every built cell in CI. ``tests/test_latchup.py`` fails an sg13_lv NMOS group with no tie and passes an npn13G2 whose built-in ring is the only tie, and ``tests/test_guard.py`` fails every catalogue cell with its ring deleted. The block fault guard_ring_removed waits for the block.
   * - DR6
     - Halving the loop's bias devices raises Iq up to 2 times, Rin falls to about 46 ohm and the small-signal gain rises by about 0.8 dB, so the minimum-gain row cannot fail through that path.
     - minor
     - The IIP3 study predicts the fault with its sign and its large-signal headroom at every corner, for the bias side and the signal side of the loop. A miss is recorded only from the simulated fault entry.
     - The fault prediction of the IIP3 study, then the fault entry translinear_half_area.
     - open. The study predicts +23 % in Iq and +0.5 dB of gain for the bias side, -21 % in I1 and -0.2 dB for the signal side, and neither failing the gain row. The fault entry translinear_half_area plants the signal side in ``signoff/micromixer.toml``. On the schematic it lowers the gain to 8.16 dB at slow_cold, over the 6 dB row, so conversion_gain does not catch it and the miss stays in ``signoff/pending`` (``doc/micromixer.md``).
   * - DR7
     - At fast_hot a PTAT current on bcs rppd is 1.45 times its tt value. With Iq of 1.5 mA and S/B of 1.5 the total passes 5.8 mA before the reference, against 6 mA.
     - serious
     - S/B of 3 or more, an IZ mirror of 1:4 or more, and Iq near 1.3 mA at 27 C, budgeted as Iq (2 + B/S) at fast_hot plus the reference and the LO bias.
     - The operating point of the IIP3 study at fast_hot, then row supply_current of the twotone bench.
     - open. On the schematic row supply_current reads 5.81 mA at fast_hot. The layout is not drawn.
   * - DR8
     - At -30 dBm a design near +11 dBm puts IM3 about 83 dB below a 20 mV IF tone, near 1.4 uV. The 20 dB floor rule then needs a floor near 0.1 uV, below ngspice's default vntol, so the IIP3 row could not be judged.
     - serious
     - Tones at -25 dBm, reltol and vntol set in the configuration, the 3:1 slope checked once in the study, and one extracted run timed before the CI budget is set.
     - The two-tone measurement with its floor rule and its tests, the slope check of the IIP3 study, then row iip3 of the twotone bench.
     - open. The study's RF stage gives an IM3 slope of 3.02 dB per dB. On the schematic the twotone bench's IM3 stands 37.5 dB or more over the floor at reltol 1e-6, and row iip3 reads -1.61 dBm at slow_cold with RE raised to 75 ohm. No extracted run is timed yet, since the layout is not drawn.
   * - DR9
     - A 1 pF coupler is -j7.8 ohm at 20.5 GHz. With 80 fF on node A, S11 is -9.9 dB, and no Rin does better than -10.2 dB.
     - serious
     - The coupler is at least 2 pF and Rin is centred in its window. W5 widens node A's budget to 75 fF before wiring, and the window is derived again for it.
     - The S11 window of the IIP3 study's operating point, then row s11 of the sparam bench.
     - open. The sparam bench on the schematic reads -14.05 dB at worst (slow_hot) over every corner, with node A at 43.5 fF to 49.9 fF behind the coupler. The layout is not drawn.
   * - DR10
     - signoff fails a figure that meets a lone max only by being negative, so S11 of -14 dB against max -10 fails.
     - serious
     - The sparam bench lists s11_db in as_printed.
     - ``as_printed = ["s11_db"]`` on the sparam bench in ``signoff/micromixer.toml``, and row s11.
     - open. The sparam bench lists s11_db in as_printed, and signoff judges -14.05 dB as met on the schematic at every corner. The layout is not drawn.
   * - DR11
     - The loop puts Q1's base near 1.9 V. With one collector node shared with Q2 and held under 1.6 V for Q2, Q1's base-collector junction is forward by 0.3 V and its VCE is near 0.45 V. The plan's Headroom budget records 1.61 V on Q2 with one shared cascode bias.
     - serious
     - Separate cascode biases for the collectors of Q1 and Q2. R2 adds the corner slow_cold.
     - The IIP3 study's DC run of every node of the stack at 3.0 V and 3.3 V, then row npn_vce of the twotone bench at every corner.
     - open. In the study's DC run separate VCAS and VLO stacks hold Q1's VCB at +8 mV or more at LO balance. On the schematic row npn_vce reads 1.13 V at worst (fast_cold), every device counted over the whole window. The layout is not drawn.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 22 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - R1
     - A PTAT reference with a zero-current state stays dead when VCC ramps with PD tied low, and every running bench starts from an operating point or from a PD edge. The case holds for the plan.
     - serious
     - The start-up acts on PD's level, not its edge (``blocks/micromixer/README.md``).
     - Row start_up_gain of the startup bench, which holds PD at 0 V and ramps VCC from 0 V in 100 ns and in 10 us at every corner.
     - open. On the schematic the drawn reference starts on PD's level, and the startup bench reaches the settled gain within 0.1 dB after both ramps at every corner. The layout is not drawn.
   * - R2
     - The case said that at 3.0 V and -40 C the LO bias keeps only 60 mV and the quad saturates. Its figures do not hold. Q1's base reaches 1.884 V and the LO bias keeps 224 mV. With a fixed 2.75 V LO bias, Q1's base-collector junction is forward by 26 mV at -40 C and the quad's by 0.323 V at 125 C.
     - minor
     - The LO bias tracks VBE, and ``signoff/micromixer.toml`` keeps the corner slow_cold (ss, wcs passives and HBT, 3.0 V, -40 C), since no locked corner runs cold at 3.0 V.
     - ``make -C studies/review-cases case2``, then every bench of the block at slow_cold.
     - The corner is in the configuration. On the schematic every twotone, sparam, powerdown and startup row holds at slow_cold, where IIP3 is tightest (-1.61 dBm). The wake-up rows at slow_cold are open.
   * - R3
     - Node A starts near 0 V, so Q1 and the quad share the supply while Q1 charges the coupler. Q1 reaches 2.349 V VCE while conducting with a 3 ns base ramp and 1.998 V with a 20 ns ramp. An ideal precharge fixes VCE, but held through power-down it draws 2.55 mA and puts 0.904 V of reverse VEB on Q1.
     - serious
     - Node A is brought up by a precharge follower that is not held through power-down and stops under Q3's conduction. VLO has no wake level (W1).
     - ``make -C studies/review-cases case3``, then row npn_vce_wake of the wakeup bench.
     - open. Missed at every corner, 1.61 V to 1.94 V. Pending under micromixer:spec:npn_vce_wake.
   * - R4
     - The wake-up run had no end after PD rises. The case's figures do not hold, since the quad emitters follow the falling bases, but its point does. The reverse VEB peaks 51 ns after PD at 0.811 V, and at 1.110 V with 10 fF on the quad emitter node.
     - serious
     - The wakeup bench runs on until every npn13G2 base, averaged over each LO period, is within 10 mV of its DC power-down value, and fails if that is not reached (W4).
     - ``make -C studies/review-cases case4``, then row npn_veb_reverse of the wakeup bench.
     - open. At most 0.67 V at fast_cold, every corner reaching the end point. Pending under micromixer:spec:npn_veb_reverse, since the layout is not drawn.

Review of the wake-up revision
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 22 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - W1
     - Before Q1 conducts, the quad peak-detects the LO and holds EA near VLO - 0.45 V. With node A precharged to 0.5 V, Q1 first conducts at 1.86 V VCE at tt, 2.00 V at -40 C and 1.66 V at 125 C, and at 1.71 V at tt with the LO off.
     - serious
     - The plan's wake level was not built. ``make -C studies/wake-level`` shows that with VLO 0.45 V under its running value the quad passes 1.6 V at four of five corners while Q1's current rises. Standing sinks of about 1 uA a unit keep EA and EB a VBE under the LO bases rather than at their peak, the precharge follower lifts node A to just under Q3's conduction, and the loop starts only once the VLO stack is up.
     - Row npn_vce_wake of the wakeup bench at every corner, slow_cold included.
     - open. Missed at every corner, 1.61 V to 1.87 V on Q1 as the loop starts, where EB stands at the LO's peak less a VBE and node A stands at least 0.15 V under Q3's conduction.
   * - W2
     - Grounding EA and EB on power-down entry while the quad bases fall through their bias resistors turns Q5 on at 1.80 V VCE and 235 uA a unit, above 10 uA up to 3.25 V, with QC2 at 1.60 V. Grounding the bases first leaves EA 1.8 V above them.
     - serious
     - Entry is sequenced. A switch from Q1's base to node A cuts the signal current, EA, EB and Q2's collector are drawn down by sinks under 10 uA a unit while the bases fall, and the hard switches close by a level once the bases are low.
     - Rows npn_vce_wake and npn_veb_reverse over the part of the wakeup run after PD rises, and the case of PD rising 15 ns after it fell, at tt and slow_cold.
     - open. The cut is switched by PDI, an entry sink takes node A under Q3's conduction, and HARD closes the hard switches on a level. Entry stays inside the VCE row except the quad at fast_hot (1.94 V), and the case of PD rising 15 ns after it fell gives 0.83 V VCE and 0.54 V reverse VEB at worst, with hv at 3.85 V at tt.
   * - W3
     - In power-down with the LO running each quad unit's collector current swings from -39 uA to +40 uA at 3.3 V VCE with a mean of 0.2 uA, so an instantaneous 10 uA test reports 3.3 V for any design.
     - serious
     - VCE counts where the collector current averaged over the LO period that holds the time point exceeds 10 uA a unit.
     - Test of the conduction rule on a synthetic +-40 uA wave at 19 GHz, which must not count with a 0.2 uA mean and must count with a 15 uA mean.
     - met by the test. ``tests/test_scan.py`` does not count the 0.2 uA mean and counts the 15 uA mean, and cases just under and over 10 uA a unit.
   * - W4
     - In power-down the quad bases still carry the LO through the couplers, between -0.14 V and +0.50 V 2 ns to 6 ns after PD rose, so a 10 mV end test on instantaneous values fails at every corner.
     - serious
     - The end point is judged on base voltages averaged over each LO period.
     - Test of the end point on a base swinging +-0.2 V at 19 GHz around its power-down value, which must be reached, then the wakeup bench at every corner.
     - met by the test, and used by the bench. ``tests/test_scan.py`` reaches the end point on the +-0.2 V base and fails a base that stays 12 mV off. The bench reaches the end point 29 ns to 75 ns after PD rises at every corner.
   * - W5
     - Node A carries 68 fF before wiring with a 1 ns precharge follower (HBTs and switches 34 fF, follower 21 fF, coupler bottom plate 13 fF). With 24 fF of bottom plate and wiring on top, S11 at 20.5 GHz is -10.5 dB at slow_hot.
     - minor
     - The follower is sized for a 2 ns precharge, node A is budgeted at 75 fF before wiring, and the RF core derives the Rin window again and keeps S11 at least 1 dB under its limit at every corner on the schematic.
     - Row s11 of the sparam bench on the schematic at every corner, with the switches and the follower on node A as kit devices held off.
     - open. The schematic carries the hold switches, the entry sink, the 1 um follower and the sink's cascode as held-off kit devices. Node A then loads the port like 43.5 fF to 49.9 fF behind the coupler, and S11 stays 4.05 dB or more under its limit at every corner. The layout is not drawn.

Review of the level-ordered wake-up
-----------------------------------

The review of the level-ordered wake-up gave no severity, so we judged the L rows by the rule above.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 22 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - L1
     - Wake-up at fast_hot. The loop released at 3/4 of the VLO stack's copy leaves VLO 0.137 V under its running level at 125 C, since the stack's I·R deficit is PTAT, so the quad reaches 1.46 V + 0.137 V = 1.60 V (the schematic gave 1.61 V).
     - serious
     - The sense mirror is 7:8 (``mirror_sense``), so LOOP_HOLD falls once the stack carries seven eighths of its copy. The boost has sixteen fingers, and the trip sits under VLO's running level at every corner.
     - Row npn_vce_wake of the wakeup bench at every corner.
     - open. The sense mirror releases the loop at seven eighths of the stack's copy. npn_vce_wake still misses at every corner, 1.61 V to 1.87 V on Q1 as the loop starts and 1.94 V on the quad during entry at fast_hot (``doc/micromixer.md``, What stays missed).
   * - L2
     - S11 at 20.5 GHz on the extracted block with Rin 53 ohm. Node A at 75 fF plus the 13 fF bottom plate gives -9.98 dB, and no Rin meets -10 dB with 24 fF added.
     - serious
     - Node A at most 62 fF after extraction, wiring included, with the bottom plate on the pin side. The follower, the cut and the holds are sized for timing only.
     - Row s11 of the sparam bench, and node A's capacitance from the sparam bench's port impedance, on the schematic now and on the extracted block later.
     - open. On the schematic node A loads the port like 43.5 fF to 49.9 fF, and S11 is -14.05 dB at worst (slow_hot), leaving 12.1 fF to 18.5 fF for wiring under 62 fF. The layout is not drawn.
   * - L3
     - Precharge at every corner. A follower whose only load is Q3 settles where Q3 takes its current, about 60 mV under the reference, with Q3 near 3 uA a unit (fast_cold on the schematic: 0.79 V, Q2 copying 4 uA to 8 uA a unit).
     - serious
     - A switched sink of about 20 uA to 30 uA on node A, an sg13_lv mirror (``mirror_sink``) under an sg13_hv cascode, with a 1 um follower, so node A stands 0.15 V or more under Q3's conduction. The window closes on LOOP_HOLD's level, before IZ reaches Q1's base.
     - Row precharge_margin of the wakeup bench at every corner, against a copy of the Q3 and Q2 mirror fed 1 uA a unit, and the tests of the margin measurement in ``tests/test_wakeup.py``.
     - met on the schematic. The margin is 0.18 V to 0.31 V at the five corners, least at slow_cold. ``tests/test_wakeup.py`` covers the margin measurement. The layout is not drawn.
   * - L4
     - Wake-up time at slow_cold with the precharge after VLO's level and the release at 7/8: about 44 ns before extraction, leaving about 6 ns for wiring capacitance.
     - minor
     - With L3's sink the precharge runs in parallel with VLO's rise from the reference's level. The boost has sixteen fingers, not eight, and the start-up device is twice as wide.
     - Row wake_up of the wakeup bench at every corner.
     - met on the schematic. The wake-up takes 21 ns to 41 ns, 41 ns at slow_cold, which leaves 9 ns for extraction. The layout is not drawn.
   * - L5
     - Power-down entry at the 3.3 V corners. The PMOS drain switch's gate couples about 0.12 V through 1.4 fF onto the 8 fF follower drain, which nothing pulls back, giving about 3.42 V drain to source once node A is grounded. A slow edge moves the same charge.
     - serious
     - The follower's drain is held at VCAS by an NMOS once the window closes, not left floating. LOOP_HOLD gets a weak PMOS from VL as PDI lets it go, and PD reaches the first inverter through a resistor and a gate capacitor.
     - Rows hv_mos_voltage and abort_hv_mos of the wakeup and wakeup_abort benches.
     - open. The follower's drain no longer passes 3.3 V, but hv_mos_voltage misses at every corner, 3.50 V to 3.85 V, and abort_hv_mos at 3.85 V, all on the latch that drives the copies' off switch as PD rises. At 3.3 V every device across the supply stands at exactly its rating in power-down.
