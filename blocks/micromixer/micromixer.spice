* micromixer, written by blocks/micromixer/netlist.py from the hand-written top.spice and
* bias.spice and the library's subcircuits in cells/
.subckt micromixer VCC GND RF LOP LON IFP IFN PD

* RF INPUT
* The coupler's bottom plate faces the RF pin, so node A sees only its top plate.
Xcoupler RF A GND coupler_cmim

* RF STAGE
* Q1 feeds EB and QC2 feeds EA. Q3 is the mirror's input side on node A, Q2 its output.
Xq1 EB BASE A GND device_q1
Xq3q2 A C2 GND GND mirror_q3q2
Xqc2 EA VCAS C2 GND device_qc2

* TRANSLINEAR LOOP
Xqb1 BASE MIDDLE GND device_qb
Xqb2 MIDDLE GND GND device_qb
Xbypass BASE GND GND coupler_bypass

* LO QUAD
Xquad IFP IFN LOBP LOBN EA EB GND VCC quad_npn
Xlo_couplerp LOP LOBP GND coupler_lo
Xlo_couplern LON LOBN GND coupler_lo
Xlo_biasp VLO LOBP GND resistor_lo_bias
Xlo_biasn VLO LOBN GND resistor_lo_bias

* IF LOADS
Xloadp VCC IFP GND resistor_rppd
Xloadn VCC IFN GND resistor_rppd

* BIAS AND SEQUENCE
Xbias VCC GND BASE VLO VCAS PDB PDI VL HARD LOOP_HOLD PRE_GATE BOOSTB SINK_REFERENCE micromixer_bias
Xsequence VCC GND PD PDB PDI VL HARD A VLO VCAS LOOP_HOLD PRECHARGING PRECHARGE_DONE micromixer_sequence

* PRECHARGE
* The follower lifts node A against the precharge sink while BOOSTB is low, from the reference's level
* until the loop's release, and node A settles where the two balance, under Q3's conduction. Once the
* window ends the drain is held at VCAS rather than ground, since a drain under node A would turn the
* follower round and load the RF node.
Xprecharge_enable PRECHARGE BOOSTB VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1
Xprecharge_hold PRECHARGE PRECHARGE_DONE VCAS GND sg13_hv_nmos w=0.5u l=0.5u ng=1
Xprecharge PRECHARGE PRE_GATE A GND sg13_hv_nmos w=1u l=0.45u ng=1

* PRECHARGE SINK
* The sg13_lv mirror sits under an sg13_hv cascode whose gate is PRE_GATE during the window and ground
* otherwise, so its drain stays a VGS under PRE_GATE.
Xsink_mirror SINK_REFERENCE SINK_DRAIN GND mirror_sink
Xsink_cascode A SINK_CASCODE SINK_DRAIN GND sg13_hv_nmos w=2u l=0.45u ng=1
Xsink_pass PRE_GATE PRECHARGING SINK_CASCODE GND sg13_hv_nmos w=0.5u l=0.5u ng=1
Xsink_off SINK_CASCODE PRECHARGE_DONE GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1
Xsink_drain_hold SINK_DRAIN PDI GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1
Xsink_reference_hold SINK_REFERENCE PDI GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1

* LOOP HOLD
* Until the VLO stack is up, IZ goes to ground.
Xhold_base BASE LOOP_HOLD GND GND sg13_hv_nmos w=4u l=0.45u ng=1

* STANDING SINKS
* About 1 uA a unit keeps EA and EB a VBE under the LO bases rather than at their peak, so Q1 does
* not first conduct from a peak-detected collector.
Xsink_ea EA VL GND GND sg13_hv_nmos w=0.15u l=10u ng=1
Xsink_eb EB VL GND GND sg13_hv_nmos w=0.15u l=10u ng=1

* POWER-DOWN ENTRY
* The cut joins Q1's base to node A, and the entry sink takes both under Q3's conduction within a few
* nanoseconds, since Q3 alone discharges them too slowly and Q2 then drives the quad at a high VCE
* while the bases fall. Q2's collector and VCAS fall through sinks, since VCAS otherwise stays over an
* NMOS threshold on the stack's diodes and keeps HARD down. Node A and the loop's middle are held once
* HARD rises.
Xcut BASE PDI A GND sg13_hv_nmos w=4u l=0.45u ng=1
Xentry_a A PDI GND GND sg13_hv_nmos w=2u l=0.5u ng=1
Xsink_c2 C2 PDI GND GND sg13_hv_nmos w=0.15u l=3u ng=1
Xentry_ea EA PDI GND GND sg13_hv_nmos w=0.15u l=3u ng=1
Xentry_eb EB PDI GND GND sg13_hv_nmos w=0.15u l=3u ng=1
Xentry_vcas VCAS PDI GND GND sg13_hv_nmos w=0.15u l=3u ng=1
Xhold_a A HARD GND GND sg13_hv_nmos w=2u l=0.45u ng=1
Xhold_middle MIDDLE HARD GND GND sg13_hv_nmos w=1u l=0.45u ng=1
.ends micromixer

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

.subckt micromixer_sequence VCC GND PD PDB PDI VL HARD A VLO VCAS LOOP_HOLD PRECHARGING PRECHARGE_DONE

* LOGIC RAIL
* The control logic runs from VL, a diode under VCC, so that no switch gate or logic node reaches the
* supply and a coupled edge cannot lift one over it. Three long diodes keep the rail's diode conducting
* in power-down.
Xrail VCC VCC VL GND sg13_hv_nmos w=10u l=0.5u ng=1
Xrail_bleed1 VL VL BLEED1 GND sg13_hv_nmos w=0.15u l=20u ng=1
Xrail_bleed2 BLEED1 BLEED1 BLEED2 GND sg13_hv_nmos w=0.15u l=20u ng=1
Xrail_bleed3 BLEED2 BLEED2 GND GND sg13_hv_nmos w=0.15u l=20u ng=1
Xrail_bypass VL GND GND coupler_bypass

* PD INPUT
* A resistor and a gate capacitor slow PD's edge to about 0.4 ns inside the block. With the pin's 100 ps
* edge on the inverter's gates, their gate-drain capacitance pulled PDB 0.1 V under ground as PD fell,
* and the copies' off switch then saw 3.40 V from gate to source.
Xpd_resistor PD PD_GATE GND resistor_sense
Xpd_capacitor GND PD_GATE GND GND sg13_hv_nmos w=2u l=2u ng=1

* PD INVERTERS
* PD reaches these two gates through the resistor and nothing else. PDI is PD inside the block, at
* the rail's level.
Xpd_inverterp PDB PD_GATE VL VL sg13_hv_pmos w=1u l=0.5u ng=1
Xpd_invertern PDB PD_GATE GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1
Xpdi_inverterp PDI PDB VL VL sg13_hv_pmos w=1u l=0.5u ng=1
Xpdi_invertern PDI PDB GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1

* PRECHARGE WINDOW
* The window follows LOOP_HOLD and closes as it falls through about 1.3 V, before the loop hold lets IZ
* into Q1's base. Closed on BOOSTB, the window stayed open until Q1 had lifted node A at slow_hot.
Xdone_inverterp PRECHARGE_DONE LOOP_HOLD VL VL sg13_hv_pmos w=1u l=0.5u ng=1
Xdone_invertern PRECHARGE_DONE LOOP_HOLD GND GND sg13_hv_nmos w=0.5u l=1u ng=1
Xprecharging_inverterp PRECHARGING PRECHARGE_DONE VL VL sg13_hv_pmos w=0.5u l=0.5u ng=1
Xprecharging_invertern PRECHARGING PRECHARGE_DONE GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1

* HARD LEVEL
* A weak PMOS lifts HARD whenever node A, VLO and VCAS are all under an NMOS threshold and the
* reference is off, which holds in power-down and until the reference is up. At 20 um long HARD took
* 60 ns to reach a threshold after an abort at tt, and at 4 um SENSE could not pull it down at
* fast_cold.
Xhard_pullup HARD GND VL VL sg13_hv_pmos w=0.15u l=8u ng=1
Xhard_a HARD A GND GND sg13_hv_nmos w=2u l=1u ng=1
Xhard_vlo HARD VLO GND GND sg13_hv_nmos w=2u l=1u ng=1
Xhard_vcas HARD VCAS GND GND sg13_hv_nmos w=2u l=1u ng=1
.ends micromixer_sequence

* coupler_cmim, written by pismo from the generator's parameters, not from the layout
.subckt coupler_cmim PLUS MINUS SUB
XC1 MINUS PLUS cap_cmim w=36.46u l=36.46u
.ends coupler_cmim

* device_q1, written by pismo from the generator's parameters, not from the layout
.subckt device_q1 C B E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XQ_1 C B E_ARRAY SUB npn13G2 Nx=1
XQ_2 C B E_ARRAY SUB npn13G2 Nx=1
XQ_3 C B E_ARRAY SUB npn13G2 Nx=1
XQ_4 C B E_ARRAY SUB npn13G2 Nx=1
XQ_5 C B E_ARRAY SUB npn13G2 Nx=1
XQ_6 C B E_ARRAY SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
XRE1 E_ARRAY E SUB rppd w=2u l=0.89u
XRE2 E_ARRAY E SUB rppd w=2u l=0.89u
.ends device_q1

* mirror_q3q2, written by pismo from the generator's parameters, not from the layout
.subckt mirror_q3q2 IN OUT E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XOUT_1 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_1 IN IN E_IN SUB npn13G2 Nx=1
XOUT_2 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_2 IN IN E_IN SUB npn13G2 Nx=1
XOUT_3 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_3 IN IN E_IN SUB npn13G2 Nx=1
XIN_4 IN IN E_IN SUB npn13G2 Nx=1
XOUT_4 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_5 IN IN E_IN SUB npn13G2 Nx=1
XOUT_5 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_6 IN IN E_IN SUB npn13G2 Nx=1
XOUT_6 OUT IN E_OUT SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
XRIN1 E_IN E SUB rppd w=2u l=0.89u
XRIN2 E_IN E SUB rppd w=2u l=0.89u
XROUT1 E_OUT E SUB rppd w=2u l=0.89u
XROUT2 E_OUT E SUB rppd w=2u l=0.89u
.ends mirror_q3q2

* device_qc2, written by pismo from the generator's parameters, not from the layout
.subckt device_qc2 C B E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XQ_1 C B E SUB npn13G2 Nx=1
XQ_2 C B E SUB npn13G2 Nx=1
XQ_3 C B E SUB npn13G2 Nx=1
XQ_4 C B E SUB npn13G2 Nx=1
XQ_5 C B E SUB npn13G2 Nx=1
XQ_6 C B E SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
.ends device_qc2

* device_qb, written by pismo from the generator's parameters, not from the layout
.subckt device_qb C E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XQ_1 C C E_ARRAY SUB npn13G2 Nx=1
XQ_2 C C E_ARRAY SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
XRE1 E_ARRAY E SUB rppd w=2u l=1.47u
.ends device_qb

* coupler_bypass, written by pismo from the generator's parameters, not from the layout
.subckt coupler_bypass PLUS MINUS SUB
XC1 PLUS MINUS cap_cmim w=25.765u l=25.765u
.ends coupler_bypass

* quad_npn, written by pismo from the generator's parameters, not from the layout
.subckt quad_npn CP CN BP BN EA EB SUB WELL
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XA_1 CP BP EA SUB npn13G2 Nx=1
XB_1 CN BN EA SUB npn13G2 Nx=1
XC_1 CP BN EB SUB npn13G2 Nx=1
XD_1 CN BP EB SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
XDUMMY3 SUB SUB SUB SUB npn13G2 Nx=1
XD_2 CN BP EB SUB npn13G2 Nx=1
XC_2 CP BN EB SUB npn13G2 Nx=1
XB_2 CN BN EA SUB npn13G2 Nx=1
XA_2 CP BP EA SUB npn13G2 Nx=1
XDUMMY4 SUB SUB SUB SUB npn13G2 Nx=1
.ends quad_npn

* coupler_lo, written by pismo from the generator's parameters, not from the layout
.subckt coupler_lo PLUS MINUS SUB
XC1 MINUS PLUS cap_cmim w=25.765u l=25.765u
.ends coupler_lo

* resistor_lo_bias, written by pismo from the generator's parameters, not from the layout
.subckt resistor_lo_bias PLUS MINUS SUB
XR1 PLUS MINUS SUB rppd w=2u l=15.205u
.ends resistor_lo_bias

* resistor_rppd, written by pismo from the generator's parameters, not from the layout
.subckt resistor_rppd PLUS MINUS SUB
XR1 PLUS MINUS SUB rppd w=2u l=2.285u
.ends resistor_rppd

* mirror_sink, written by pismo from the generator's parameters, not from the layout
.subckt mirror_sink IN OUT S
XDUMMY_1 S S S S sg13_lv_nmos w=2u l=2u ng=1
XIN_1 IN IN S S sg13_lv_nmos w=2u l=2u ng=1
XOUT_1 OUT IN S S sg13_lv_nmos w=2u l=2u ng=1
XIN_2 IN IN S S sg13_lv_nmos w=2u l=2u ng=1
XOUT_2 OUT IN S S sg13_lv_nmos w=2u l=2u ng=1
XOUT_3 OUT IN S S sg13_lv_nmos w=2u l=2u ng=1
XIN_3 IN IN S S sg13_lv_nmos w=2u l=2u ng=1
XDUMMY_2 S S S S sg13_lv_nmos w=2u l=2u ng=1
.ends mirror_sink

* mirror_bias, written by pismo from the generator's parameters, not from the layout
.subckt mirror_bias IN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 S
XDUMMY_1 S S S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_1 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_1 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_2 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_2 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT4_1 OUT4 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_3 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_3 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_4 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_4 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT5_1 OUT5 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_5 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_5 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_6 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_6 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_7 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_7 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_8 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_8 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT2_1 OUT2 IN S S sg13_hv_pmos w=10u l=1u ng=1
XIN_1 IN IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT1_1 OUT1 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT7_1 OUT7 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_9 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_9 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_10 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_10 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_11 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_11 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_12 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_12 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT5_2 OUT5 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_13 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_13 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_14 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_14 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT4_2 OUT4 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_15 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_15 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_16 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_16 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XDUMMY_2 S S S S sg13_hv_pmos w=10u l=1u ng=1
.ends mirror_bias

* device_ptat_a, written by pismo from the generator's parameters, not from the layout
.subckt device_ptat_a C E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XQ_1 C C E SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
.ends device_ptat_a

* device_ptat_b, written by pismo from the generator's parameters, not from the layout
.subckt device_ptat_b C B E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XQ_1 C B E_ARRAY SUB npn13G2 Nx=1
XQ_2 C B E_ARRAY SUB npn13G2 Nx=1
XQ_3 C B E_ARRAY SUB npn13G2 Nx=1
XQ_4 C B E_ARRAY SUB npn13G2 Nx=1
XQ_5 C B E_ARRAY SUB npn13G2 Nx=1
XQ_6 C B E_ARRAY SUB npn13G2 Nx=1
XQ_7 C B E_ARRAY SUB npn13G2 Nx=1
XQ_8 C B E_ARRAY SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
XRE1 E_ARRAY E SUB rppd w=2u l=13.58u
.ends device_ptat_b

* resistor_sense, written by pismo from the generator's parameters, not from the layout
.subckt resistor_sense PLUS MINUS SUB
XR1 PLUS MINUS SUB rppd w=0.5u l=35.96u
.ends resistor_sense

* device_stack, written by pismo from the generator's parameters, not from the layout
.subckt device_stack C E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XQ_1 C C E_ARRAY SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
XRE1 E_ARRAY E SUB rppd w=2u l=10.685u
.ends device_stack

* mirror_sense, written by pismo from the generator's parameters, not from the layout
.subckt mirror_sense IN OUT E SUB
XDUMMY1 SUB SUB SUB SUB npn13G2 Nx=1
XOUT_1 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_1 IN IN E_IN SUB npn13G2 Nx=1
XOUT_2 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_2 IN IN E_IN SUB npn13G2 Nx=1
XOUT_3 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_3 IN IN E_IN SUB npn13G2 Nx=1
XOUT_4 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_4 IN IN E_IN SUB npn13G2 Nx=1
XOUT_5 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_5 IN IN E_IN SUB npn13G2 Nx=1
XOUT_6 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_6 IN IN E_IN SUB npn13G2 Nx=1
XOUT_7 OUT IN E_OUT SUB npn13G2 Nx=1
XIN_7 IN IN E_IN SUB npn13G2 Nx=1
XOUT_8 OUT IN E_OUT SUB npn13G2 Nx=1
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
XRIN1 E_IN E SUB rppd w=2u l=10.685u
XROUT1 E_OUT E SUB rppd w=2u l=9.315u
.ends mirror_sense

* resistor_lo_offset, written by pismo from the generator's parameters, not from the layout
.subckt resistor_lo_offset PLUS MINUS SUB
XR1 PLUS MINUS SUB rppd w=2u l=7.87u
.ends resistor_lo_offset
