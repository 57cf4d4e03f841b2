* C2 = 2 C0 = 44.6 pF of nfet gate, as C0
.subckt integrator c2 vss
* rc leads by the conveyors' net lag plus what the source adds at code 15
XRC c2 c2b vss sky130_fd_pr__res_high_po w=2 l=0.65
* three rows of 27.29/4 fingers, 1468 um of gate as before, in the 80 x 87 um under the MIM
* A finger under 28.7 um keeps every source within 15 um of a tap (LU.2). m counts the
* fingers of a row, because no model bin goes above w = 100 um.
XC2A vss c2b vss vss sky130_fd_pr__nfet_01v8 w=27.29 l=4 m=18 ad=3.957 as=4.397 pd=27.58 ps=30.64
XC2B vss c2b vss vss sky130_fd_pr__nfet_01v8 w=27.29 l=4 m=18 ad=3.957 as=4.397 pd=27.58 ps=30.64
* top row, short of the finger under rc
XC2C vss c2b vss vss sky130_fd_pr__nfet_01v8 w=27.29 l=4 m=17 ad=4.19 as=4.19 pd=29.2 ps=29.2
* the finger under rc, cut short to keep its ring 0.48 um from rc's poly
XC2D vss c2b vss vss sky130_fd_pr__nfet_01v8 w=21.7 l=4 ad=6.293 as=6.293 pd=43.98 ps=43.98
.ends integrator
