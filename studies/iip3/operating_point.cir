Micromixer operating point, RF stage, loop, cascode, quad, loads and bias stacks
.include corner.inc
.include stack.inc
.include loop.inc

.param ptat_volts = 0.0767
.param node_load = 75f

* SUPPLY AND LOADS
Vcc vcc 0 {supply}
Xrlp vcc ifp load_resistor
Xrln vcc ifn load_resistor

* LO QUAD
Xq5 ifp lop ea npn_3
Xq6 ifn lon ea npn_3
Xq7 ifp lon eb npn_3
Xq8 ifn lop eb npn_3

* LO BIAS
* Each steering source stands in for the LO's peak at DC. It is 0 V at balance.
Xrbp lo lobp lo_bias_resistor
Xrbn lo lobn lo_bias_resistor
Vsteerp lop lobp 0
Vsteern lon lobn 0

* RF STAGE
Vi1 ea c1 0
Xq1 c1 base e1 loop_signal
Xre1 e1 a signal_degeneration
Xq3 a a e3 loop_signal
Xre3 e3 0 signal_degeneration
Vic2 eb cc2 0
Xqc2 cc2 cas c2 npn_6
Vi2 c2 c2q 0
Xq2 c2q a e2 npn_6
Xre2 e2 0 signal_degeneration

* TRANSLINEAR LOOP
Xqb1 base base eb1 loop_bias
Xreb1 eb1 middle bias_degeneration
Xqb2 middle middle eb2 loop_bias
Xreb2 eb2 0 bias_degeneration

* REFERENCE STAND-IN
* An ideal PTAT voltage across four loop resistors gives IZ/4, and ideal current copies
* draw it from VCC: once for the reference branch, four times for IZ and once per stack.
Bptat ptat 0 V = ptat_volts*(temper+273.15)/300.15
Vreference ptat reference 0
Xreference reference 0 stack_degeneration
Freference vcc 0 Vreference 1
Fz vcc base Vreference 4
Flo vcc lo Vreference 1
Fcascode vcc cas Vreference 1
Xlo lo lo_stack
Xcascode cas cascode_stack

* RF PORT
* Node A carries the budget's 75 fF in all. The control block sets the stand-in to what
* the devices and the coupler leave of it.
Vrf rf 0 dc 0 ac 0
Rsource rf pin 50
Xcoupler pin a cap_cmim w=36.5u l=36.5u
Cnode a 0 0
Iprobe 0 a dc 0 ac 1

.nodeset v(base)=1.8 v(a)=0.9 v(ea)=1.9 v(eb)=1.9 v(ifp)=2.9 v(ifn)=2.9 v(lo)=2.7 v(cas)=1.8

.control
set wr_singlescale
option numdgt=7

* BALANCE
op
let supply_ma = -i(vcc)*1e3
let iq1_ma = i(vi1)*1e3
let iq2_ma = i(vi2)*1e3
let iz_ma = 4*i(vreference)*1e3
let base_v = v(base)
let node_a_v = v(a)
let ea_v = v(ea)
let eb_v = v(eb)
let q2_collector_v = v(c2)
let cascode_v = v(cas)
let lo_v = v(lo)
let if_v = v(ifp)
let load_drop_v = v(vcc) - v(ifp)
let lo_copy_headroom_v = v(vcc) - v(lo)
let cascode_copy_headroom_v = v(vcc) - v(cas)
let z_copy_headroom_v = v(vcc) - v(base)
let re_ohm = (v(e1) - v(a))/i(vi1)
let rl_ohm = (v(vcc) - v(ifp))/(0.5*(i(vi1) + i(vic2)))
let q1_vce_v = v(ea) - v(e1)
let q1_vcb_v = v(ea) - v(base)
let q3_vce_v = v(a) - v(e3)
let q2_vce_v = v(c2) - v(e2)
let qc2_vce_v = v(eb) - v(c2)
let quad_vce_v = max(v(ifp) - v(ea), v(ifp) - v(eb))
let quad_vbc_v = v(lop) - v(ifp)
let qb1_vce_v = v(base) - v(eb1)
let lo_stack_vce_v = v(lo) - v(xlo.e1)
echo "balance_supply_ma = $&supply_ma"
echo "balance_iq1_ma = $&iq1_ma"
echo "balance_iq2_ma = $&iq2_ma"
echo "balance_iz_ma = $&iz_ma"
echo "balance_base_v = $&base_v"
echo "balance_node_a_v = $&node_a_v"
echo "balance_ea_v = $&ea_v"
echo "balance_eb_v = $&eb_v"
echo "balance_q2_collector_v = $&q2_collector_v"
echo "balance_cascode_v = $&cascode_v"
echo "balance_lo_v = $&lo_v"
echo "balance_if_v = $&if_v"
echo "balance_load_drop_v = $&load_drop_v"
echo "balance_lo_copy_headroom_v = $&lo_copy_headroom_v"
echo "balance_cascode_copy_headroom_v = $&cascode_copy_headroom_v"
echo "balance_z_copy_headroom_v = $&z_copy_headroom_v"
echo "balance_re_ohm = $&re_ohm"
echo "balance_rl_ohm = $&rl_ohm"
set rl = "$&rl_ohm"
echo "balance_q1_vce_v = $&q1_vce_v"
echo "balance_q1_vcb_v = $&q1_vcb_v"
echo "balance_q3_vce_v = $&q3_vce_v"
echo "balance_q2_vce_v = $&q2_vce_v"
echo "balance_qc2_vce_v = $&qc2_vce_v"
echo "balance_quad_vce_v = $&quad_vce_v"
echo "balance_quad_vbc_v = $&quad_vbc_v"
echo "balance_qb1_vce_v = $&qb1_vce_v"
echo "balance_lo_stack_vce_v = $&lo_stack_vce_v"

* LO PEAK
* Q5 and Q8 carry the whole current, Q6 and Q7 are off.
alter vsteerp dc = 0.224
alter vsteern dc = -0.224
op
let q1_vce_v = v(ea) - v(e1)
let q1_vcb_v = v(ea) - v(base)
let qc2_vce_v = v(eb) - v(c2)
let q2_vce_v = v(c2) - v(e2)
let quad_on_vce_v = min(v(ifp) - v(ea), v(ifn) - v(eb))
let quad_off_vce_v = max(v(ifn) - v(ea), v(ifp) - v(eb))
let quad_on_vbc_v = max(v(lop) - v(ifp), v(lop) - v(ifn))
let load_drop_v = max(v(vcc) - v(ifp), v(vcc) - v(ifn))
echo "peak_q1_vce_v = $&q1_vce_v"
echo "peak_q1_vcb_v = $&q1_vcb_v"
echo "peak_qc2_vce_v = $&qc2_vce_v"
echo "peak_q2_vce_v = $&q2_vce_v"
echo "peak_quad_on_vce_v = $&quad_on_vce_v"
echo "peak_quad_off_vce_v = $&quad_off_vce_v"
echo "peak_quad_on_vbc_v = $&quad_on_vbc_v"
echo "peak_load_drop_v = $&load_drop_v"

alter vsteerp dc = 0
alter vsteern dc = 0

* INPUT RESISTANCE
* At 1 MHz the coupler is 80 kohm, so a current into node A sees the stage alone.
ac lin 1 1meg 1meg
let rin_ohm = real(v(a))
echo "rin_ohm = $&rin_ohm"

* NODE A LOAD
* With the source opened, the current into node A at 20 GHz gives the devices' and the
* coupler's own capacitance there.
alter rsource = 1e12
ac lin 1 20g 20g
let device_ff = imag(1/v(a))/(2*pi*20e9)*1e15
let standin_ff = 75 - device_ff
let standin_f = standin_ff*1e-15
let wired_f = standin_f + 24e-15
echo "node_a_device_ff = $&device_ff"
echo "node_a_standin_ff = $&standin_ff"

* Each analysis opens a new plot, so the values cross into the next ones as variables.
set standin = "$&standin_f"
set wired = "$&wired_f"
alter cnode = $standin
alter rsource = 50
alter @iprobe[acmag] = 0
alter @vrf[acmag] = 1

* S11
ac lin 3 19.5g 20.5g
let zin = v(pin)/((v(rf) - v(pin))/50)
let s11 = 20*log10(abs((zin - 50)/(zin + 50)))
let s11_db = vecmax(s11)
echo "s11_db = $&s11_db"

* S11 WITH WIRING
* 24 fF of wiring on top of the schematic's 75 fF.
alter cnode = $wired
ac lin 3 19.5g 20.5g
let zin = v(pin)/((v(rf) - v(pin))/50)
let s11 = 20*log10(abs((zin - 50)/(zin + 50)))
let s11_db = vecmax(s11)
echo "s11_wired_db = $&s11_db"

* CONVERSION GAIN ON PAPER
* With the quad steered, the RF stage's differential current at 20 GHz reaches the loads.
* A switching quad passes 2/pi of it to the IF, where each side sees RL, half of the
* 2 kohm load and 100 fF at 1 GHz.
alter cnode = $standin
alter vsteerp dc = 0.224
alter vsteern dc = -0.224
ac lin 1 20g 20g
let stage_siemens = abs((i(vic2) - i(vi1))/v(pin))
let side = $rl*1000/($rl + 1000)
let side_ohm = side/sqrt(1 + (2*pi*1e9*100e-15*side)^2)
let gain_db = 20*log10(2/pi*stage_siemens*side_ohm)
echo "paper_gain_db = $&gain_db"
.endc
.end
