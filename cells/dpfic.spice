* floating inductor L = 4 R1 R3 C2 / N^2 between n1 and n2
.include dvcc.spice
.include x_resistor.spice
.include gate_line_cap.spice
.include integrator.spice
.subckt dpfic n1 n2 c2 x1 x1s x2 x2s vcm code0 code1 code2 code3 vbtail gp vbq vbcn vbcp holdb pd pdb vdd vss

* conveyor 1 turns the inductor voltage into a current into C2
* Each conveyor's x and its sense xs are separate pins, so a testbench can open the loop.
* its Z- bank is unused, so its code pins are held low and zn sits on vcm
XC1 n1 n2 x1 x1s gn1 c2 vcm vcm code0 code1 code2 code3 vss vss vss vss vbtail gp vbq vbcn vbcp holdb pd pdb vdd vss dvcc
XR1 x1 vcm vss x_resistor

* compensation on the gate lines, never on x
XCC1 gn1 vss gate_line_cap
XCC2 gn2 vss gate_line_cap

* integrator
XI c2 vss integrator

* conveyor 2 turns the C2 voltage back into the inductor current
* Z- draws it from n1 and Z+ delivers it to n2; swapped, the element is a negative inductor
XC2 c2 vcm x2 x2s gn2 n2 n1 vcm code0 code1 code2 code3 code0 code1 code2 code3 vbtail gp vbq vbcn vbcp holdb pd pdb vdd vss dvcc
XR3 x2 vcm vss x_resistor
.ends dpfic
