* X driver, class-AB follower with a quasi-floating PMOS gate
.subckt class_ab gn x gq gp vbq holdb vbcn vbcp pdb vdd vss

* output pair, two units each, cascoded exactly as the summing units
* the banks copy one unit, so each Z pin carries half the X current and gm_o is doubled
XMN1 nx gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2 nx gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNC1 x vbcn nx vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC2 x vbcn nx vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt 12/2.5: 30 um2 for about 1.7% a unit, and it fits under 1.62 V at slow and cold
XMP1 px gq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP2 px gq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC1 x vbcp px vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPC2 x vbcp px vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* class-AB coupling
* gq follows gn through the MIM, about three times the PMOS gates on gq
XCC gq gn sky130_fd_pr__cap_mim_m3_1 w=80 l=80
* pseudo-resistor: gq rests at gp at DC, about 40 MOhm and a corner near 300 Hz
* Its gate sits on vbq, a diode at 100 nA, so it conducts about 1 nA. With its gate on gp
* it conducted less than the leakage on gq, which then settled 0.4 V away from gp.
XMR gq vbq gp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hold switch: gq sits on gp in power-down and until the bias lines have settled,
* because the pseudo-resistor alone would take milliseconds
XMH gq holdb gp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down: gn goes high, not low. Held low, it turned the input pairs on backwards and
* drew 140 uA a conveyor; high, with the cascodes off, nothing conducts
XMPD gn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends class_ab
