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
Xbias VCC GND BASE VLO VCAS PD PDB PDL HARD LOOP_HOLD PRE_GATE micromixer_bias
Xsequence VCC GND PD PDB PDL HARD SINK_GATE A VLO VCAS micromixer_sequence

* PRECHARGE
* The follower lifts node A to about one VBE of ptat_a less its own threshold, under Q3's conduction,
* and turns itself off once the loop lifts node A. Its drain switch splits VCC in power-down. The
* switch is a PMOS on the PD pin, since an NMOS on PDB would lift PDB over VCC as the follower's
* drain rises. In power-down a keeper holds the drain a threshold under PDL, so the PD edge cannot
* pull it under ground.
Xprecharge_enable PRECHARGE PD VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1
Xprecharge_keeper VCC PDL PRECHARGE GND sg13_hv_nmos w=0.5u l=0.5u ng=1
Xprecharge PRECHARGE PRE_GATE A GND sg13_hv_nmos w=4u l=0.45u ng=1

* LOOP HOLD
* Until the VLO stack is up, IZ goes to ground.
Xhold_base BASE LOOP_HOLD GND GND sg13_hv_nmos w=4u l=0.45u ng=1

* STANDING SINKS
* About 1 uA a unit keeps EA and EB a VBE under the LO bases rather than at their peak, so Q1 does
* not first conduct from a peak-detected collector.
Xsink_ea EA SINK_GATE GND GND sg13_hv_nmos w=0.15u l=10u ng=1
Xsink_eb EB SINK_GATE GND GND sg13_hv_nmos w=0.15u l=10u ng=1

* POWER-DOWN ENTRY
* The cut joins Q1's base to node A. Q2's collector falls through a sink, and node A and the loop's
* middle are held once HARD rises.
Xcut BASE PDL A GND sg13_hv_nmos w=4u l=0.45u ng=1
Xsink_c2 C2 PDL GND GND sg13_hv_nmos w=0.15u l=3u ng=1
Xentry_ea EA PDL GND GND sg13_hv_nmos w=0.15u l=3u ng=1
Xentry_eb EB PDL GND GND sg13_hv_nmos w=0.15u l=3u ng=1
Xhold_a A HARD GND GND sg13_hv_nmos w=2u l=0.45u ng=1
Xhold_middle MIDDLE HARD GND GND sg13_hv_nmos w=1u l=0.45u ng=1
.ends micromixer

.subckt micromixer_bias VCC GND BASE VLO VCAS PD PDB PDL HARD LOOP_HOLD PRE_GATE

* CURRENT COPIES
* One finger carries the reference current. OUT1 feeds the PTAT core through the precharge reference,
* OUT2 the start-up's sense resistor, OUT3 IZ into the loop, OUT4 the VLO stack, OUT5 the loop hold's
* pull-up and OUT6 the VLO boost.
Xcopies PG PRE_GATE SENSE BASE VLO LOOP_HOLD BOOST_SOURCE VCC mirror_bias
Xcopies_off PG PDB VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1

* PTAT CORE
* Equal currents in a one-unit and an eight-unit device give VT ln 8 across the eight-unit
* device's emitter resistor.
Xptat_a QA GND GND device_ptat_a
Xptat_b PG QA GND GND device_ptat_b

* PRECHARGE REFERENCE
* The diode-connected NMOS lifts OUT1's drain one VGS over QA, so the precharge follower on node A,
* with its body effect matched, stops about one VBE of ptat_a up.
Xpre_reference PRE_GATE PRE_GATE QA GND sg13_hv_nmos w=40u l=0.5u ng=1

* START-UP
* The sense inverter runs from PDB, so with PD high it holds the start-up device off and draws
* nothing. With PD low it turns the start-up device on until the reference carries about half
* its current and the sense resistor lifts SENSE over the inverter's threshold.
Xsense1 SENSE SENSEM GND resistor_sense
Xsense2 SENSEM GND GND resistor_sense
Xstart_inverterp START SENSE PDB VCC sg13_hv_pmos w=0.15u l=2.4u ng=1
Xstart_invertern START SENSE GND GND sg13_hv_nmos w=1u l=0.5u ng=1
Xstart PG START GND GND sg13_hv_nmos w=1u l=1u ng=1
Xstart_hold START PDL GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1

* VLO STACK
* Two diodes and the input of a three-to-four sense mirror stand where three diodes stood, so VLO
* keeps its level within 30 mV. VCAS is the first tap, a diode under VLO, so it rises and falls with
* VLO and QC2's collector junction cannot lift EA over the quad's bases.
Xlo1 VLO VCAS GND device_stack
Xlo2 VCAS LO2 GND device_stack
Xlo_sense LO2 SENSE_OUT LO3 GND mirror_sense
Xlo_offset LO3 GND GND resistor_lo_offset

* LOOP HOLD
* OUT5 lifts LOOP_HOLD until the sense mirror's four thirds of the stack current pass it, which they
* do once the stack carries three quarters of OUT4, about 0.1 V under VLO's running level. Once the
* loop runs, Q1's base holds LOOP_HOLD down, since QC2's and the quad's base currents take too much
* of the stack current for the sense alone. The cascode keeps the sense mirror's collector a VGS
* under VCAS.
Xhold_cascode LOOP_HOLD VCAS SENSE_OUT GND sg13_hv_nmos w=2u l=0.5u ng=1
Xhold_running LOOP_HOLD BASE GND GND sg13_hv_nmos w=1u l=1u ng=1
Xhold_pd VCC PD LOOP_HOLD GND sg13_hv_nmos w=1u l=0.5u ng=1

* VLO BOOST
* While the loop is held, OUT6 charges the LO bases' couplers through VLO. The NAND's strong PMOS
* stops the boost as soon as LOOP_HOLD leaves VCC. The bases lag VLO by the boost current through
* their bias resistors, so the boost runs in bursts at the trip level until the bases have caught
* up. In power-down a PMOS ties OUT6's drain to VCC, where PG's rise would otherwise lift it over
* the supply.
Xboost_nandp1 BOOSTB LOOP_HOLD VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1
Xboost_nandp2 BOOSTB PDB VCC VCC sg13_hv_pmos w=0.5u l=0.5u ng=1
Xboost_nandn1 BOOSTB LOOP_HOLD BOOST_MIDDLE GND sg13_hv_nmos w=0.5u l=1u ng=1
Xboost_nandn2 BOOST_MIDDLE PDB GND GND sg13_hv_nmos w=1u l=0.5u ng=1
Xboost VLO BOOSTB BOOST_SOURCE VCC sg13_hv_pmos w=4u l=0.5u ng=1
Xboost_tie BOOST_SOURCE PDB VCC VCC sg13_hv_pmos w=0.5u l=0.5u ng=1

* POWER-DOWN HOLDS
* The holds let go once the reference is up, so the start-up's swing on PG cannot pull the held nodes
* under ground.
Xhard_reference HARD SENSE GND GND sg13_hv_nmos w=1u l=1u ng=1
Xhold_qa QA PDL GND GND sg13_hv_nmos w=1u l=0.45u ng=1
Xhold_vcas VCAS HARD GND GND sg13_hv_nmos w=2u l=0.45u ng=1
Xhold_lo2 LO2 HARD GND GND sg13_hv_nmos w=1u l=0.45u ng=1
Xhold_vlo VLO HARD GND GND sg13_hv_nmos w=2u l=0.45u ng=1

* ENTRY SINKS
Xsink_vlo VLO PDL GND GND sg13_hv_nmos w=1u l=1u ng=1
.ends micromixer_bias

.subckt micromixer_sequence VCC GND PD PDB PDL HARD SINK_GATE A VLO VCAS

* PD INVERTER
Xpd_inverterp PDB PD VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1
Xpd_invertern PDB PD GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1

* ENTRY LEVEL
* PDL follows PD one threshold down, so no switch gate sees the full supply.
Xpdl_follower VCC PD PDL GND sg13_hv_nmos w=1u l=0.5u ng=1
Xpdl_pulldown PDL PDB GND GND sg13_hv_nmos w=1u l=0.5u ng=1

* SINK GATE
* Either follower holds the standing sinks' gate one threshold under VCC, awake or powered down.
Xsink_gate_pd VCC PD SINK_GATE GND sg13_hv_nmos w=0.3u l=1u ng=1
Xsink_gate_running VCC PDB SINK_GATE GND sg13_hv_nmos w=0.3u l=1u ng=1

* HARD LEVEL
* A weak follower lifts HARD once PD is high and node A, VLO and VCAS have all fallen under an NMOS
* threshold.
Xhard_follower VCC PD HARD GND sg13_hv_nmos w=0.3u l=20u ng=1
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

* mirror_bias, written by pismo from the generator's parameters, not from the layout
.subckt mirror_bias IN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 S
XDUMMY_1 S S S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_1 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_1 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_2 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_3 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_2 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_4 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT4_1 OUT4 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_5 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT5_1 OUT5 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_3 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_6 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_7 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_4 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_8 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT1_1 OUT1 IN S S sg13_hv_pmos w=10u l=1u ng=1
XIN_1 IN IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT2_1 OUT2 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_9 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_5 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_10 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_11 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_6 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT5_2 OUT5 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_12 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT4_2 OUT4 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_13 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_7 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_14 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_15 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT6_8 OUT6 IN S S sg13_hv_pmos w=10u l=1u ng=1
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
XDUMMY2 SUB SUB SUB SUB npn13G2 Nx=1
XRIN1 E_IN E SUB rppd w=2u l=10.685u
XROUT1 E_OUT E SUB rppd w=2u l=7.945u
.ends mirror_sense

* resistor_lo_offset, written by pismo from the generator's parameters, not from the layout
.subckt resistor_lo_offset PLUS MINUS SUB
XR1 PLUS MINUS SUB rppd w=2u l=5.21u
.ends resistor_lo_offset
