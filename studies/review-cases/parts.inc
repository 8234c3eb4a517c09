* UNIT ARRAYS
.subckt npn_2 c b e
X1 c b e 0 npn13G2 Nx=1
X2 c b e 0 npn13G2 Nx=1
.ends npn_2

.subckt npn_3 c b e
X1 c b e 0 npn13G2 Nx=1
X2 c b e 0 npn13G2 Nx=1
X3 c b e 0 npn13G2 Nx=1
.ends npn_3

.subckt npn_6 c b e
X1 c b e 0 npn13G2 Nx=1
X2 c b e 0 npn13G2 Nx=1
X3 c b e 0 npn13G2 Nx=1
X4 c b e 0 npn13G2 Nx=1
X5 c b e 0 npn13G2 Nx=1
X6 c b e 0 npn13G2 Nx=1
.ends npn_6

* RPPD RESISTORS
* 330 ohm, 70 ohm and 210 ohm at tt and 27 C
.subckt load_resistor a b
X1 a b 0 rppd w=2u l=2.28u
.ends load_resistor

.subckt signal_degeneration a b
X1 a b 0 rppd w=4u l=0.81u
.ends signal_degeneration

.subckt bias_degeneration a b
X1 a b 0 rppd w=2u l=1.35u
.ends bias_degeneration

* TRANSLINEAR LOOP
* The reference is an ideal stand-in. An ideal PTAT voltage across a kit rppd
* is copied 1:1 into the diode stack and gives IZ = 433 uA at tt and 27 C.
* With two-unit bias devices, six-unit signal devices and 3x degeneration,
* Iq = 3 IZ.
.param ptat_volts = 0.0910

.subckt bias_loop top
Bptat ptat 0 V = ptat_volts*(temper+273.15)/300.15
Vreference ptat reference 0
Xreference reference 0 bias_degeneration
Fz 0 top Vreference 1

Xqb1 top top eb1 npn_2
Xreb1 eb1 middle bias_degeneration
Xqb2 middle middle eb2 npn_2
Xreb2 eb2 0 bias_degeneration
.ends bias_loop
