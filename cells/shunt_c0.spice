* shunt C0, 20.2 pF of nfet gate with the 2 pF load beside it
* Gates in inversion hold their value over the corners far better than a MIM. L = 4 keeps
* the channel's own phase small at 2 MHz.
.subckt shunt_c0 out vss
* two rows of 18.53/4 fingers, 667 um of gate as before, in half the integrator's box
* A finger under 28.7 um keeps every source within 15 um of a tap (LU.2). m counts the
* fingers of a row, because no model bin goes above w = 100 um.
XC0A vss out vss vss sky130_fd_pr__nfet_01v8 w=18.53 l=4 m=18 ad=2.687 as=2.985 pd=18.82 ps=20.91
XC0B vss out vss vss sky130_fd_pr__nfet_01v8 w=18.53 l=4 m=18 ad=2.687 as=2.985 pd=18.82 ps=20.91
.ends shunt_c0
