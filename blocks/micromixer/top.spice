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
