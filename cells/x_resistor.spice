* R1 = R3 = R / sqrt 2 = 26.4 kOhm, so both loops have the same gain and X pole
.subckt x_resistor x vcm vss
XR x vcm vss sky130_fd_pr__res_high_po w=1 l=80.54
.ends x_resistor
