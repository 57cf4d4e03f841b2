* nippy-tune low-pass section as drawn, without the links from x1 to x1s and x2 to x2s
.include bias.spice
.include r0_bank.spice
.include shunt_c0.spice
.include dpfic.spice
.subckt nippy_tune_core vdd vss in out vcm ibias pd code0 code1 code2 code3 x1 x1s x2 x2s
XBIAS ibias pd vcm out c2 vbtail gp vbq vbcn vbcp holdb pdb vdd vss bias
XL in out c2 x1 x1s x2 x2s vcm code0 code1 code2 code3 vbtail gp vbq vbcn vbcp holdb pd pdb vdd vss dpfic
XR0 out vcm code0 code1 code2 code3 vdd vss r0_bank
XC0 out vss shunt_c0
.ends nippy_tune_core
