# gate_line_cap: a 25 x 25 um MIM on a gate line, top plate gn, bottom plate vss

source [file join [file dirname [file normalize [info script]]] draw.tcl]

run_script gate_line_cap {

start_cell gate_line_cap

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 capacitor w 25 l 25
place capacitor 0 0

# The generator centres its bounding box, which holds the bottom plate's via3 strip on the
# right, so the plates' own centre sits 0.73 um left of the origin.
pin gn m4 -12.0 0.0 1
pin vss m4 13.17 0.0 2

finish_cell gate_line_cap
}
