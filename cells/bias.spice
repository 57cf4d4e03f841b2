* bias tree and power-down
* pd high opens ibias, takes every mirror gate to its off rail and parks out and c2 at vcm
.subckt bias ibias pd vcm out c2 vbtail gp vbcn vbcp vbz pdb vdd vss

* power-down inverter
XMI pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference: ibias through its series switch into the 10 uA diode
* the reference gate is vbtail itself; each DDA tail is three of this device (24/2)
XMS ibias pdb vbtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR vbtail vbtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gp line: the PMOS half of every X driver and its fixed copies, 10 uA each
XMGN gp vbtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGP gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vbz line: fixed Z- sinks, 10 uA into a 1.5/1.5 diode as in the units
XMZP vbz gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMZN vbz vbz vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* NMOS cascode gate: the cascode's own Vgs plus 0.3 V across a resistor
XMCP vbcn gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCN vbcn vbcn rn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN rn vss vss sky130_fd_pr__res_high_po w=1 l=90

* PMOS cascode gate: vdd less 0.3 V less the cascode's own Vsg
XMKN vbcp vbtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMKP vbcp vbcp rp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP vdd rp vss sky130_fd_pr__res_high_po w=1 l=90

* off rails in power-down
XMO1 vbtail pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 gp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3 vbz pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4 vbcn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO5 vbcp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park switches, lvt because the channel sits at vcm
XMQ1 out pdb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ2 c2 pdb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
Cwr vbtail vss 50f
Cwp gp vss 50f
.ends bias
