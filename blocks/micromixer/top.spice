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
