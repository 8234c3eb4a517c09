* micromixer, written by blocks/micromixer/netlist.py from the hand-written top.spice and
* bias_standin.spice and the library's subcircuits in cells/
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
Xbias VCC GND BASE VLO VCAS micromixer_bias_standin

* POWER-DOWN DEVICES, HELD OFF
* The hold switches and the 2 ns precharge follower of the bias issue, at their sizes, so that node A
* carries their load already. Their gates stay at GND until that issue drives them. PD is not used yet.
Xhold_a A GND GND GND sg13_hv_nmos w=2u l=0.45u ng=1
Xhold_ea EA GND GND GND sg13_hv_nmos w=2u l=0.45u ng=1
Xhold_eb EB GND GND GND sg13_hv_nmos w=2u l=0.45u ng=1
Xhold_c2 C2 GND GND GND sg13_hv_nmos w=2u l=0.45u ng=1
Xhold_base BASE GND GND GND sg13_hv_nmos w=2u l=0.45u ng=1
Xfollower VCC GND A GND sg13_hv_nmos w=10u l=0.45u ng=1
.ends micromixer

* micromixer_bias_standin, an ideal stand-in for the reference until the bias issue draws it
* An ideal PTAT voltage across four loop resistors gives IZ/4, and ideal current copies draw it from
* VCC: once for the reference branch, four times for IZ into Q1's base and once for each diode stack.
* The VLO and VCAS stacks are kit devices and follow the loop over temperature and corners.
.subckt micromixer_bias_standin VCC GND BASE VLO VCAS
.param ptat_volts = 0.0882

* REFERENCE
Bptat ptat GND V = ptat_volts*(temper+273.15)/300.15
Vreference ptat reference 0
Xreference reference GND GND standin_stack_resistor
Freference VCC GND Vreference 1
Fz VCC BASE Vreference 4
Flo VCC VLO Vreference 1
Fcascode VCC VCAS Vreference 1

* VLO STACK
* Three diodes and half a loop resistor's drop more than the loop, so Q1's collector stays at or
* above its base at LO balance in every corner.
Xlo1 VLO VLO lo1 GND npn13G2 Nx=1
Xrlo1 lo1 lom1 GND standin_stack_resistor
Xlo2 lom1 lom1 lo2 GND npn13G2 Nx=1
Xrlo2 lo2 lom2 GND standin_stack_resistor
Xlo3 lom2 lom2 lo3 GND npn13G2 Nx=1
Xrlo3 lo3 lom3 GND standin_stack_resistor
Xrlo4 lom3 lom4 GND rppd w=2u l=1.095u
Xrlo5 lom4 GND GND rppd w=2u l=1.095u

* VCAS STACK
Xcas1 VCAS VCAS cas1 GND npn13G2 Nx=1
Xrcas1 cas1 casm1 GND standin_stack_resistor
Xcas2 casm1 casm1 cas2 GND npn13G2 Nx=1
Xrcas2 cas2 GND GND standin_stack_resistor
.ends micromixer_bias_standin

* Four 177 ohm rppd in series, 708 ohm at tt
.subckt standin_stack_resistor A B SUB
X1 A 1 SUB rppd w=2u l=1.095u
X2 1 2 SUB rppd w=2u l=1.095u
X3 2 3 SUB rppd w=2u l=1.095u
X4 3 B SUB rppd w=2u l=1.095u
.ends standin_stack_resistor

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
XRE1 E_ARRAY E SUB rppd w=2u l=0.64u
XRE2 E_ARRAY E SUB rppd w=2u l=0.64u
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
XRIN1 E_IN E SUB rppd w=2u l=0.64u
XRIN2 E_IN E SUB rppd w=2u l=0.64u
XROUT1 E_OUT E SUB rppd w=2u l=0.64u
XROUT2 E_OUT E SUB rppd w=2u l=0.64u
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
XRE1 E_ARRAY E SUB rppd w=2u l=1.1u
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
