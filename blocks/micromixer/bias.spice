.subckt micromixer_bias VCC GND BASE VLO VCAS PDB PDI VL HARD LOOP_HOLD PRE_GATE BOOSTB SINK_REFERENCE

* CURRENT COPIES
* One finger carries the reference current. OUT1 feeds the PTAT core through the precharge reference,
* OUT2 the start-up's sense resistor, OUT3 IZ into the loop, OUT4 the VLO stack, OUT5 the loop hold's
* pull-up, OUT6 the VLO boost and OUT7 the precharge sink's reference.
Xcopies PG PRE_GATE SENSE BASE VLO LOOP_HOLD BOOST_SOURCE SINK_REFERENCE VCC mirror_bias
* The off switch is 4 um wide so that the copies stop within a few nanoseconds of PD at slow_hot,
* where a 1 um switch let IZ hold Q1's base up for 30 ns after PD rose.
Xcopies_off PG COPIES_OFF VCC VCC sg13_hv_pmos w=4u l=1u ng=1

* OFF LEVEL
* A latch from VCC turns PDI and PDB into COPIES_OFF, at ground in power-down and at VCC while running.
* PDB alone stops at VL, about 1 V under VCC, which left the off switch conducting and took about 4 %
* off every copy.
Xoff_down COPIES_OFF PDI GND GND sg13_hv_nmos w=1u l=0.5u ng=1
Xon_down COPIES_ON PDB GND GND sg13_hv_nmos w=1u l=0.5u ng=1
Xoff_up COPIES_OFF COPIES_ON VCC VCC sg13_hv_pmos w=0.5u l=1u ng=1
Xon_up COPIES_ON COPIES_OFF VCC VCC sg13_hv_pmos w=0.5u l=1u ng=1

* PTAT CORE
* Equal currents in a one-unit and an eight-unit device give VT ln 8 across the eight-unit
* device's emitter resistor.
Xptat_a QA GND GND device_ptat_a
Xptat_b PG QA GND GND device_ptat_b

* PRECHARGE REFERENCE
* The diode-connected NMOS lifts OUT1's drain one VGS over QA, so the precharge follower on node A,
* with its body effect matched, stops about one VBE of ptat_a up less the follower's larger VGS.
Xpre_reference PRE_GATE PRE_GATE QA GND sg13_hv_nmos w=80u l=0.5u ng=1
Xpre_gate_hold PRE_GATE PDI GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1

* START-UP
* The sense inverter runs from PDB, so with PD high it holds the start-up device off and draws
* nothing. With PD low it turns the start-up device on until the reference carries about half
* its current and the sense resistor lifts SENSE over the inverter's threshold.
Xsense1 SENSE SENSEM GND resistor_sense
Xsense2 SENSEM GND GND resistor_sense
Xstart_inverterp START SENSE PDB VL sg13_hv_pmos w=0.15u l=2.4u ng=1
Xstart_invertern START SENSE GND GND sg13_hv_nmos w=1u l=0.5u ng=1
Xstart PG START GND GND sg13_hv_nmos w=2u l=1u ng=1
Xstart_hold START PDI GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1

* VLO STACK
* Two diodes and the input of a seven-to-eight sense mirror stand where three diodes stood, so VLO
* keeps its level. VCAS is the first tap, a diode under VLO, so it rises and falls with VLO and QC2's
* collector junction cannot lift EA over the quad's bases.
Xlo1 VLO VCAS GND device_stack
Xlo2 VCAS LO2 GND device_stack
Xlo_sense LO2 SENSE_OUT LO3 GND mirror_sense
Xlo_offset LO3 GND GND resistor_lo_offset

* LOOP HOLD
* OUT5 lifts LOOP_HOLD until the sense mirror's eight sevenths of the stack current pass it, which
* they do once the stack carries seven eighths of OUT4. Once the loop runs, Q1's base holds
* LOOP_HOLD down, since QC2's and the quad's base currents take too much of the stack current for
* the sense alone. The cascode keeps the sense mirror's collector a VGS under VCAS, and the clamp
* keeps LOOP_HOLD a threshold over PRE_GATE, well under VCC. A weak PMOS from VL starts lifting LOOP_HOLD
* as PDI lets it go, since PG's fall otherwise couples it 0.14 V under ground through OUT5 before OUT5
* conducts.
Xhold_cascode LOOP_HOLD VCAS SENSE_OUT GND sg13_hv_nmos w=2u l=0.5u ng=1
Xhold_running LOOP_HOLD BASE GND GND sg13_hv_nmos w=1u l=1u ng=1
Xhold_clamp GND PRE_GATE LOOP_HOLD VCC sg13_hv_pmos w=1u l=0.5u ng=1
Xhold_pd LOOP_HOLD PDI GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1
Xhold_up LOOP_HOLD PDI VL VL sg13_hv_pmos w=0.15u l=4u ng=1
Xsense_out_hold SENSE_OUT PDI GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1

* VLO BOOST
* While the loop is held, OUT6 charges the LO bases' couplers through VLO. The inverter's strong PMOS
* stops the boost as soon as LOOP_HOLD falls. The bases lag VLO by the boost current through their
* bias resistors, so the boost runs in bursts at the trip level until the bases have caught up. In
* power-down a PMOS ties OUT6's drain to VCC, where PG's rise would otherwise lift it over the supply.
Xboost_inverterp BOOSTB LOOP_HOLD VCC VCC sg13_hv_pmos w=0.5u l=1u ng=1
Xboost_invertern BOOSTB LOOP_HOLD GND GND sg13_hv_nmos w=4u l=0.5u ng=1
Xboost VLO BOOSTB BOOST_SOURCE VCC sg13_hv_pmos w=4u l=0.5u ng=1
Xboost_tie BOOST_SOURCE COPIES_OFF VCC VCC sg13_hv_pmos w=0.5u l=0.5u ng=1

* POWER-DOWN HOLDS
* The holds let go once the reference is up, so the start-up's swing on PG cannot pull the held nodes
* under ground.
Xhard_reference HARD SENSE GND GND sg13_hv_nmos w=4u l=1u ng=1
Xhold_qa QA PDI GND GND sg13_hv_nmos w=1u l=0.45u ng=1
Xhold_vcas VCAS HARD GND GND sg13_hv_nmos w=2u l=0.45u ng=1
Xhold_lo2 LO2 HARD GND GND sg13_hv_nmos w=1u l=0.45u ng=1
Xhold_vlo VLO HARD GND GND sg13_hv_nmos w=2u l=0.45u ng=1

* ENTRY SINKS
Xsink_vlo VLO PDI GND GND sg13_hv_nmos w=1u l=0.5u ng=1
.ends micromixer_bias
