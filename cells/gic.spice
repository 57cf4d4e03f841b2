* grounded inductor L = 4 R1 R3 C2 / N^2 from out to vcm
.include dvcc.spice
.include x_resistor.spice
.include gate_line_cap.spice
.subckt gic out c2 x1 x1s x2 x2s vcm code0 code1 code2 code3 vbtail gp vbq vbcn vbcp holdb pd pdb vdd vss

* conveyor 1 turns vcm - out into a current into C2
* Both Z- banks are off with zn on vcm, so no Z bank returns signal current through the vcm pin.
XC1 vcm out x1 x1s gn1 c2 vcm vcm code0 code1 code2 code3 vss vss vss vss vbtail gp vbq vbcn vbcp holdb pd pdb vdd vss dvcc
XR1 x1 vcm vss x_resistor

* compensation on the gate lines, never on x
XCC1 gn1 vss gate_line_cap
XCC2 gn2 vss gate_line_cap

* integrator
XI c2 vss hp_integrator

* conveyor 2 turns the C2 voltage back into the inductor current, delivered into out by Z+
* With the Y inputs of conveyor 1 swapped, the element is a negative inductor.
XC2 c2 vcm x2 x2s gn2 out vcm vcm code0 code1 code2 code3 vss vss vss vss vbtail gp vbq vbcn vbcp holdb pd pdb vdd vss dvcc
XR3 x2 vcm vss x_resistor

* wire estimates
Cwx1 x1 vss 10f
Cwx2 x2 vss 10f
Cwc2 c2 vss 50f
Cwo out vss 50f
.ends gic

* C2 of nfet gate, as the low-pass section's, sized for the high-pass L
* rc leads by the conveyors' net lag; here it also loads out by N^2 rc / (4 R1 R3)
.subckt hp_integrator c2 vss
* 2/3.95 centres the code ratio between ss_cold and ss_hot
XRC c2 c2b vss sky130_fd_pr__res_high_po w=2 l=3.95
* eight 69.4/4 fingers, about 17 pF: with Cs, a nominal Q near 0.8 at tt
XC2A vss c2b vss vss sky130_fd_pr__nfet_01v8 w=69.4 l=4 ad=20.1 as=20.1 pd=139.38 ps=139.38
XC2B vss c2b vss vss sky130_fd_pr__nfet_01v8 w=69.4 l=4 ad=20.1 as=20.1 pd=139.38 ps=139.38
XC2C vss c2b vss vss sky130_fd_pr__nfet_01v8 w=69.4 l=4 ad=20.1 as=20.1 pd=139.38 ps=139.38
XC2D vss c2b vss vss sky130_fd_pr__nfet_01v8 w=69.4 l=4 ad=20.1 as=20.1 pd=139.38 ps=139.38
XC2E vss c2b vss vss sky130_fd_pr__nfet_01v8 w=69.4 l=4 ad=20.1 as=20.1 pd=139.38 ps=139.38
XC2F vss c2b vss vss sky130_fd_pr__nfet_01v8 w=69.4 l=4 ad=20.1 as=20.1 pd=139.38 ps=139.38
XC2G vss c2b vss vss sky130_fd_pr__nfet_01v8 w=69.4 l=4 ad=20.1 as=20.1 pd=139.38 ps=139.38
XC2H vss c2b vss vss sky130_fd_pr__nfet_01v8 w=69.4 l=4 ad=20.1 as=20.1 pd=139.38 ps=139.38
.ends hp_integrator
