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
