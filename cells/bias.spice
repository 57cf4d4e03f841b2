* bias tree and power-down
* pd high opens ibias, takes every mirror gate to its off rail and parks out and c2 at vcm
.subckt bias ibias pd vcm out c2 vbtail gp vbq vbcn vbcp holdb pdb vdd vss

* power-down inverter
XMI pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference: ibias through its series switch into the 10 uA diode
* the reference gate is vbtail itself; each DDA tail is three of this device (24/2)
XMS ibias pdb vbtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR vbtail vbtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gp line: the DC level of every PMOS copy, 10 uA in the unit's own size
XMGN gp vbtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGP gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* vbq line: gate of the pseudo-resistors, a diode from gp at 100 nA
XMQD vbq vbq gp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQS vbq vbtail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NMOS cascode gate: the cascode's own Vgs plus 0.3 V across a resistor
XMCP vbcn gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCN vbcn vbcn rn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN rn vss vss sky130_fd_pr__res_high_po w=1 l=90

* PMOS cascode gate: vdd less 0.3 V less the cascode's own Vsg
XMKN vbcp vbtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMKP vbcp vbcp rp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRP vdd rp vss sky130_fd_pr__res_high_po w=1 l=90

* hold line for the quasi-floating gates, active low
* low in power-down and for a few us after pd falls, while 1 uA from the reference
* discharges hd, so the gates are released only once gp has settled
XMHP hd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN hd pdb hs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHS hs vbtail vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.23 as=0.23 pd=2.18 ps=2.18
XCH hd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* L = 1 against shoot-through while hd ramps
XMH3 holdb hd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMH4 holdb hd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass on the cascode gate lines, which every unit's cascode couples into
XCBN vbcn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCBP vdd vbcp sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* off rails in power-down
XMO1 vbtail pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 gp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4 vbcn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO5 vbcp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park switches, lvt because the channel sits at vcm
XMQ1 out pdb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ2 c2 pdb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
Cwr vbtail vss 50f
Cwp gp vss 50f
.ends bias
