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

* BIAS
Xbias VCC GND BASE VLO VCAS PD micromixer_bias

* POWER-DOWN SWITCHES
* PD holds node A, the quad emitters and Q2's collector at ground. The precharge follower waits for the
* wake-up issue at its size, with its gate at GND, so that node A carries its load already.
Xhold_a A PD GND GND sg13_hv_nmos w=2u l=0.45u ng=1
Xhold_ea EA PD GND GND sg13_hv_nmos w=2u l=0.45u ng=1
Xhold_eb EB PD GND GND sg13_hv_nmos w=2u l=0.45u ng=1
Xhold_c2 C2 PD GND GND sg13_hv_nmos w=2u l=0.45u ng=1
Xfollower VCC GND A GND sg13_hv_nmos w=10u l=0.45u ng=1
.ends micromixer

.subckt micromixer_bias VCC GND BASE VLO VCAS PD

* PD INVERTER
Xpd_inverterp PDB PD VCC VCC sg13_hv_pmos w=4u l=0.5u ng=1
Xpd_invertern PDB PD GND GND sg13_hv_nmos w=2u l=0.5u ng=1

* CURRENT COPIES
* One finger carries the reference current. OUT1 feeds the PTAT core, OUT2 the start-up's sense
* resistor, OUT3 IZ into the loop, OUT4 the VLO stack and OUT5 the VCAS stack.
Xcopies PG QA SENSE BASE VLO VCAS VCC mirror_bias
Xcopies_off PG PDB VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1

* PTAT CORE
* Equal currents in a one-unit and an eight-unit device give VT ln 8 across the eight-unit
* device's emitter resistor.
Xptat_a QA GND GND device_ptat_a
Xptat_b PG QA GND GND device_ptat_b

* START-UP
* The sense inverter runs from PDB, so with PD high it holds the start-up device off and draws
* nothing. With PD low it turns the start-up device on until the reference carries about half
* its current and the sense resistor lifts SENSE over the inverter's threshold.
Xsense1 SENSE SENSEM GND resistor_sense
Xsense2 SENSEM GND GND resistor_sense
Xstart_inverterp START SENSE PDB VCC sg13_hv_pmos w=0.5u l=2u ng=1
Xstart_invertern START SENSE GND GND sg13_hv_nmos w=4u l=0.5u ng=1
Xstart PG START GND GND sg13_hv_nmos w=2u l=0.5u ng=1

* HOLD SWITCHES
Xhold_qa QA PD GND GND sg13_hv_nmos w=1u l=0.45u ng=1
Xhold_base BASE PD GND GND sg13_hv_nmos w=2u l=0.45u ng=1
Xhold_vcas VCAS PD GND GND sg13_hv_nmos w=2u l=0.45u ng=1
Xhold_vlo VLO PD GND GND sg13_hv_nmos w=2u l=0.45u ng=1

* VLO STACK
* Three diodes and half a loop resistor's drop more than the loop, so Q1's collector stays at or
* above its base at LO balance in every corner.
Xlo1 VLO LO1 GND device_stack
Xlo2 LO1 LO2 GND device_stack
Xlo3 LO2 LO3 GND device_stack
Xlo_offset LO3 GND GND resistor_lo_offset

* VCAS STACK
Xcas1 VCAS CAS1 GND device_stack
Xcas2 CAS1 GND GND device_stack
.ends micromixer_bias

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
.subckt mirror_bias IN OUT1 OUT2 OUT3 OUT4 OUT5 S
XDUMMY_1 S S S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_1 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_2 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_3 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT4_1 OUT4 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_4 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_5 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT5_1 OUT5 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_6 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_7 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_8 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT1_1 OUT1 IN S S sg13_hv_pmos w=10u l=1u ng=1
XIN_1 IN IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT2_1 OUT2 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_9 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_10 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_11 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT5_2 OUT5 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_12 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_13 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT4_2 OUT4 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_14 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
XOUT3_15 OUT3 IN S S sg13_hv_pmos w=10u l=1u ng=1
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

* resistor_lo_offset, written by pismo from the generator's parameters, not from the layout
.subckt resistor_lo_offset PLUS MINUS SUB
XR1 PLUS MINUS SUB rppd w=2u l=5.21u
.ends resistor_lo_offset
