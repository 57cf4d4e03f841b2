# x_resistor: R1 or R3, one bent res_high_po with both heads at the bottom

source [file join [file dirname [file normalize [info script]]] draw.tcl]

run_script x_resistor {

start_cell x_resistor

# Two 39.93 um legs extract as l=80.54, since the bend adds 0.68 um.
set leg 39.93

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 resistor w 1 l $leg wmax 1 nx 2 snake 1 viagb 100
place resistor 0 0

# heads and the ring's bottom side, each brought up to a metal3 pad
set head_y [expr {-$leg / 2.0 - 0.26}]
set ring_y [expr {-$leg / 2.0 - 1.905}]
foreach {name x y} [list x -0.74 $head_y vcm 0.74 $head_y vss 0.0 $ring_y] {
    if {$name ne "vss"} {
        pad li $x $y 0.6 1.8
        pad mcon $x $y 0.17 1.2
        pad m1 $x $y 0.4 1.6
    }
    via1 $x $y
    via2 $x $y
    pad m3 $x $y 0.6 0.6
}

set k 0
foreach {name x y} [list x -0.74 $head_y vcm 0.74 $head_y vss 0.0 $ring_y] {
    pin $name m3 $x $y [incr k]
}

finish_cell x_resistor
}
