* 1.25 pF on each gate line
.subckt gate_line_cap gn vss
XC gn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends gate_line_cap
