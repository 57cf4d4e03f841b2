* X driver, class-AB follower with a quasi-floating PMOS gate
.subckt class_ab gn x gq gp vbq holdb vbcn vbcp pdb vdd vss

* output pair, two units, cascoded as the summing units
* Each bank copies one unit, so a Z pin carries half the X current for twice the loop's gm.
* nfet 3/3: 9 um2 for under 1% a unit, with room at slow and cold
XMN1 nx gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2 nx gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cascodes 2/0.5 on vbcn, short for a small X capacitance
XMNC1 x vbcn nx vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC2 x vbcn nx vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt 12/2.5: 30 um2 for about 1.7% a unit, and it fits under 1.62 V at slow and cold
XMP1 px gq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP2 px gq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* standard-Vt cascodes 6/0.5 on vbcp, the units' size
XMPC1 x vbcp px vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPC2 x vbcp px vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* class-AB coupling
* 80 x 80 MIM, 12.8 pF: about three times the PMOS gates on gq, so gq follows gn
XCC gq gn sky130_fd_pr__cap_mim_m3_1 w=80 l=80
* pseudo-resistor, lvt 0.42/10 with its gate on vbq (a diode at 100 nA)
* It returns gq to gp at DC, about 40 MOhm and a corner near 300 Hz. With the gate on gp
* it conducts less than the leakage on gq.
XMR gq vbq gp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hold switch, lvt 2/0.35, on while holdb is low
* It keeps gq on gp in power-down and until the bias lines have settled, because the
* pseudo-resistor alone would take milliseconds.
XMH gq holdb gp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down pull-up, minimum size
* gn is taken high, not low. Held low, it draws current through the input pairs.
XMPD gn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends class_ab
