* X driver
* First cut is class A: the NMOS half carries the signal and the PMOS half is a
* fixed 10 uA source on the gp bias line. See the design notes for why.
.subckt class_ab gn x gp vbcn vbcp pdb vdd vss

* output pair, cascoded exactly as the summing units
* Mn is the reference unit of the summing network, so both must keep the units' sizes and
* drain voltages; without the cascodes the units ran 5% low
* standard nfet 3/3: about 0.8% current mismatch a unit by Pelgrom, and gn near 0.9 V keeps
* the input pairs saturated
XMN nx gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNC x vbcn nx vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt PMOS 8/1: 0.85 V of source-gate voltage at 10 uA, slow and cold
XMP px gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC x vbcp px vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down: gn goes high, not low. Held low, it turned the input pairs on backwards and
* drew 140 uA a conveyor; high, with the cascodes off, nothing conducts
XMPD gn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
Cwx x vss 15f
Cwg gn vss 30f
.ends class_ab
