* differential-difference input stage, out rising with (x - vcm) - (y1 - y2)
.subckt dda y1 y2 x vcm out vbtail vbcp pdb vdd vss

* input pairs, split tails, degeneration between the sources
* lvt 8/0.5 so a tail keeps 0.2 V at y = 0.85 V, slow and cold, with only 4 um2 of gate on x
XMA1 out y1 sa1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA2 a y2 sa2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 6 kOhm of degeneration keeps half the pair's gm over the c2 swing of R3 = R / sqrt 2
XRA sa1 sa2 vss sky130_fd_pr__res_high_po w=1 l=16.2
XMB1 a x sb1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 out vcm sb2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB sb1 sb2 vss sky130_fd_pr__res_high_po w=1 l=16.2

* tails, 30 uA each, three times the 8/2 reference
* wide and long for a low saturation voltage
XMTA1 sa1 vbtail vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMTA2 sa2 vbtail vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMTB1 sb1 vbtail vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMTB2 sb2 vbtail vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* mirror load, 60 uA a side, cascoded on vbcp
* lvt 24/1 fits under 1.62 V at slow and cold. The cascodes hold both mirror devices at
* 0.3 V whatever gn and vdd do, which keeps the systematic offset off the supply.
XMLA pa a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMLB po a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* six of the units' cascode, for the same source voltage at 60 uA
XMCA a vbcp pa vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMCB out vbcp po vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58

* power-down, minimum size
XMPD a pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dda
