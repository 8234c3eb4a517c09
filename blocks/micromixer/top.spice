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
