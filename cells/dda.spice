* differential-difference input stage
* out rises with (x - vcm) - (y1 - y2); it drives the NMOS gate line gn of the X driver
.subckt dda y1 y2 x vcm out vbtail pdb vdd vss

* input pairs, split tails, degeneration between the sources
* lvt 8/0.5 so a tail keeps 0.2 V at y = 0.85 V, slow and cold, with only 4 um2 of gate on x
XMA1 out y1 sa1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA2 a y2 sa2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 3 kOhm: 250 uS a pair, at least half of it over +-230 mV at slow and cold (dda_transfer run)
* 5 kOhm left conveyor 2's loop at 18 MHz at fast and hot and the code ratio at +4.7%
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

* mirror load, 60 uA a side
* lvt so gn can sit at vdd - 0.8 V; L = 1 because a 32/2 load, with four times the gate,
* put its pole too close to the X loop's unity gain
XMLA a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMLB out a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* power-down: mirror off
XMPD a pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
Cwa a vss 10f
Cwsa sa1 vss 5f
Cwsb sa2 vss 5f
Cwsc sb1 vss 5f
Cwsd sb2 vss 5f
.ends dda
