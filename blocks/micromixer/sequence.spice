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
