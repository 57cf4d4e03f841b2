* floating inductor L = 4 R1 R3 C2 / N^2 between n1 and n2
.include dvcc.spice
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

* wire estimates
Cwx1 x1 vss 10f
Cwx2 x2 vss 10f
Cwc2 c2 vss 50f
Cwn1 n1 vss 50f
Cwn2 n2 vss 50f
.ends dpfic

* R1 = R3 = R / sqrt 2 = 26.4 kOhm, so both loops have the same gain and X pole
.subckt x_resistor x vcm vss
XR x vcm vss sky130_fd_pr__res_high_po w=1 l=80.54
.ends x_resistor

* 1.25 pF on each gate line
.subckt gate_line_cap gn vss
XC gn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends gate_line_cap

* C2 = 2 C0 = 44.6 pF of nfet gate, as C0
* rc leads by the conveyors' net lag plus what the source adds at code 15
.subckt integrator c2 vss
XRC c2 c2b vss sky130_fd_pr__res_high_po w=2 l=0.65
XC2A vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2B vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2C vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2D vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2E vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2F vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2G vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2H vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2I vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2J vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2K vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2L vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2M vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2N vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2O vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2P vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2Q vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2R vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2S vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
XC2T vss c2b vss vss sky130_fd_pr__nfet_01v8 w=73.4 l=4 ad=21.3 as=21.3 pd=147.38 ps=147.38
.ends integrator
