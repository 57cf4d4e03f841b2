* nippy-tune, second-order Butterworth low-pass
.include dpfic.spice
.subckt nippy_tune vdd vss in out vcm ibias pd code0 code1 code2 code3
XBIAS ibias pd vcm out c2 vbtail gp vbq vbcn vbcp holdb pdb vdd vss bias
XL in out c2 x1 x1 x2 x2 vcm code0 code1 code2 code3 vbtail gp vbq vbcn vbcp holdb pd pdb vdd vss dpfic
XR0 out vcm code0 code1 code2 code3 vdd vss r0_bank

XC0 out vss shunt_c0

* wire estimates
Cwb gp vss 100f
Cwt vbtail vss 100f
.ends nippy_tune

* shunt C0, 20.2 pF of nfet gate with the 2 pF load beside it
* Gates in inversion hold their value over the corners far better than a MIM. L = 4 keeps
* the channel's own phase small at 2 MHz.
.subckt shunt_c0 out vss
XC00 vss out vss vss sky130_fd_pr__nfet_01v8 w=66.7 l=4 ad=19.3 as=19.3 pd=133.98 ps=133.98
XC01 vss out vss vss sky130_fd_pr__nfet_01v8 w=66.7 l=4 ad=19.3 as=19.3 pd=133.98 ps=133.98
XC02 vss out vss vss sky130_fd_pr__nfet_01v8 w=66.7 l=4 ad=19.3 as=19.3 pd=133.98 ps=133.98
XC03 vss out vss vss sky130_fd_pr__nfet_01v8 w=66.7 l=4 ad=19.3 as=19.3 pd=133.98 ps=133.98
XC04 vss out vss vss sky130_fd_pr__nfet_01v8 w=66.7 l=4 ad=19.3 as=19.3 pd=133.98 ps=133.98
XC05 vss out vss vss sky130_fd_pr__nfet_01v8 w=66.7 l=4 ad=19.3 as=19.3 pd=133.98 ps=133.98
XC06 vss out vss vss sky130_fd_pr__nfet_01v8 w=66.7 l=4 ad=19.3 as=19.3 pd=133.98 ps=133.98
XC07 vss out vss vss sky130_fd_pr__nfet_01v8 w=66.7 l=4 ad=19.3 as=19.3 pd=133.98 ps=133.98
XC08 vss out vss vss sky130_fd_pr__nfet_01v8 w=66.7 l=4 ad=19.3 as=19.3 pd=133.98 ps=133.98
XC09 vss out vss vss sky130_fd_pr__nfet_01v8 w=66.7 l=4 ad=19.3 as=19.3 pd=133.98 ps=133.98
.ends shunt_c0
