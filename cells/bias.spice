* cascode bias tree, power-down and park switches
.subckt bias ibias pd vcm out c2 vbtail gp vbq vbcn vbcp holdb pdb vdd vss

* power-down inverter
* L = 1 for leakage at fast and hot
XMI pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference: ibias through its series switch into a wide-swing cascode diode
* The cascodes of the NMOS legs are copies of a DDA input device with the gate on vcm, so
* every mirror drain sits where the tails' own drains do and the tails copy 3 x 10 uA.
* minimum length, wide enough for 10 uA with pdb at 1.62 V
XMS ibias pdb vbtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 7.8/2 for a third of a tail, since the drawn tails are 6 um fingers, which carry less
* current per um than one wide device
XMR rd vbtail vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=2 ad=2.26 as=2.26 pd=16.18 ps=16.18
* 2.67/0.5, a third of an 8/0.5 input device at the same current density
XMRC vbtail vcm rd vss sky130_fd_pr__nfet_01v8_lvt w=2.67 l=0.5 ad=0.77 as=0.77 pd=5.92 ps=5.92

* gp line: the DC level of every PMOS copy
* The diode is plain. Under a cascode on vbcp it conducts only once vbcp has come down
* from its power-down rail, so gp collapsed at wake and dragged the held gates with it.
* the reference's own size, 10 uA
XMGN gs vbtail vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=2 ad=2.26 as=2.26 pd=16.18 ps=16.18
* the reference's cascode
XMGNC gp vcm gs vss sky130_fd_pr__nfet_01v8_lvt w=2.67 l=0.5 ad=0.77 as=0.77 pd=5.92 ps=5.92
* lvt 12/2.5, the unit's own size
XMGP gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* vbq line: gate of the pseudo-resistors, a diode from gp at 100 nA
* The sink is left plain because vbq sits within a few mV of vss at slow and cold.
* long and narrow for 100 nA
XMQD vbq vbq gp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQS vbq vbtail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NMOS cascode gate: the cascode's own Vgs plus 0.3 V across a resistor
* 10 uA copy of gp, plain for the same start-up reason as the gp diode
XMCP vbcn gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* the units' NMOS cascode
XMCN vbcn vbcn rn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 29 kOhm for 0.3 V
XRN rn vss vss sky130_fd_pr__res_high_po w=1 l=90

* PMOS cascode gate: vdd less 0.3 V less the cascode's own Vsg
* The sink is left plain because vbcp sits about 0.1 V above vss at slow and cold.
* the reference's own size, 10 uA
XMKN vbcp vbtail vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=2 ad=2.26 as=2.26 pd=16.18 ps=16.18
* the units' PMOS cascode
XMKP vbcp vbcp rp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 29 kOhm for 0.3 V
XRP vdd rp vss sky130_fd_pr__res_high_po w=1 l=90

* hold line for the quasi-floating gates, active low
* Low in power-down and for well over 10 us after pd falls, while 0.5 uA from the reference
* discharges hd. The gates are released only once the ladder has settled, because a gate
* released while gn still moves keeps the offset for milliseconds.
* switches at minimum length
XMHP hd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN hd pdb hc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/0.8, a narrow copy of the input device
XMHC hc vcm hs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42/2.1 for 0.5 uA
XMHS hs vbtail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 5 pF, so hd falls about 0.1 V a us
XCH hd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* L = 1 against shoot-through while hd ramps
XMH3 holdb hd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMH4 holdb hd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass on the cascode gate lines, which every unit's cascode couples into
XCBN vbcn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCBP vdd vbcp sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* off rails in power-down
* minimum length, off while active
XMO1 vbtail pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 gp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4 vbcn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO5 vbcp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park switches, lvt because the channel sits at vcm
XMQ1 out pdb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ2 c2 pdb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
