* differential voltage current conveyor, x - vcm = y1 - y2 and Z+ = -Z- = N i(x) / 2
.include dda.spice
.include class_ab.spice
.include csn.spice
.subckt dvcc y1 y2 x xs gn zp zn vcm cp0 cp1 cp2 cp3 cn0 cn1 cn2 cn3 vbtail gp vbq vbcn vbcp holdb pd pdb vdd vss
XIN y1 y2 xs vcm gn vbtail vbcp pdb vdd vss dda
XOUT gn x gq gp vbq holdb vbcn vbcp pdb vdd vss class_ab
XSUM gn gq zp zn cp0 cp1 cp2 cp3 cn0 cn1 cn2 cn3 vbcn vbcp pd pdb vdd vss csn
.ends dvcc
