* nippy-tune: second-order Butterworth low-pass, f0 = N x 97 kHz
.include dpfic.spice
.subckt nippy_tune vdd vss in out vcm ibias pd code0 code1 code2 code3
XBIAS ibias pd vcm out c2 vbtail gp vbcn vbcp vbz pdb vdd vss bias
XL in out c2 x1 x1 x2 x2 vcm code0 code1 code2 code3 vbtail gp vbcn vbcp vbz pdb vdd vss dpfic
XR0 out vcm code0 code1 code2 code3 vdd vss r0_bank

* shunt C0, 39.4 pF with the 2 pF load beside it
XC0A out vss sky130_fd_pr__cap_mim_m3_1 w=99.1 l=99.1
XC0B out vss sky130_fd_pr__cap_mim_m3_1 w=99.1 l=99.1

* wire estimates
Cwb gp vss 100f
Cwt vbtail vss 100f
.ends nippy_tune
