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
