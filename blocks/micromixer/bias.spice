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
