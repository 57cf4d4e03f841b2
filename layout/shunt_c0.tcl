# shunt_c0: C0 of nfet gate on out, drawn under the conveyor's MIM

source [file join [file dirname [file normalize [info script]]] draw.tcl]

run_script shunt_c0 {

start_cell shunt_c0

# C0 unit: finger width, fingers a row, rows
set finger_w 18.53
set fingers 18
set rows 2
set gate_l 4

# floorplan: ring lines from the bottom up, pins 1.5 um over the bottom edge
# Each row has gate contacts on its upper side only, so its rings are w + 1.26 apart and its
# diffusion sits 0.155 um below their middle. A finger under 28.7 um keeps every source and
# drain within 15 um of a tap (LU.2).
# Only li, metal1 and metal2 are drawn, and no via2, because the MIM lies over the cell.
# The MIM's bottom plate is another circuit's gate line, so out keeps to poly, li and metal1
# and every metal2 over it is a vss sheet.
set pitch [expr {$gate_l + 0.29}]
for {set j 0} {$j <= $rows} {incr j} { set ring($j) [expr {0.21 + $j * ($finger_w + 1.26)}] }
set pin_y 1.5
array set pin_x {out 4.4 vss 10.4}
set array_x [expr {0.78 + $fingers * $pitch / 2.0}]
set diffusion_shift -0.155
set trunk_w 3.0
set tie_w 0.5
set via_pitch 2.5


# gate rows
for {set j 0} {$j < $rows} {incr j} {
    set upper $ring([expr {$j + 1}])
    mos row$j nfet_01v8 $finger_w $gate_l $fingers $array_x [expr {($ring($j) + $upper) / 2.0}] \
        topc 1 botc 0 viagt 100 viagb 100
    lappend devices [list row$j $ring($j) $upper]
}

# The generated cells are flattened in place, so that the rings the rows share carry one
# grid of contact cuts and the gate wires below can open their metal1.
foreach entry $devices { flatten -doinplace [lindex $entry 0] }

# sources and drains: vias up to the sheet along every column, rails on the rings
sheet_vias $devices $diffusion_shift $via_pitch

# gate lines, widened toward the ring above
for {set j 0} {$j < $rows} {incr j} {
    hwire m1 [expr {$ring([expr {$j + 1}]) - 0.45}] {*}[gateends row$j] 0.35
}

# gate lines tied on metal1: a trunk over the first finger from the out pin up to the top row,
# and a tie over the last finger, each through a gap in the metal1 of the ring between the rows
set trunk_x [expr {0.78 + $pitch / 2.0}]
set tie_x [expr {0.78 + ($fingers - 0.5) * $pitch}]
gap $trunk_x $ring(1) $trunk_w
vwire m1 $trunk_x [expr {$pin_y - 0.5}] [expr {$ring($rows) - 0.45}] $trunk_w
gap $tie_x $ring(1) $tie_w
vwire m1 $tie_x [expr {$ring(1) - 0.45}] [expr {$ring($rows) - 0.45}] $tie_w

# vss shield over the whole cell, notched 1 um around the pin landings
rect m2 [expr {[col row0 0] - 0.655}] [expr {$ring(0) - 0.085}] \
    [expr {[col row0 $fingers] + 0.655}] [expr {$ring($rows) + 0.085}]
foreach name {out vss} {
    cut m2 [expr {$pin_x($name) - 1.5}] 0 [expr {$pin_x($name) + 1.5}] [expr {$pin_y + 1.5}]
}

# pins, in the order of the subcircuit
landing $pin_x(out) $pin_y
landing $pin_x(vss) $pin_y
# vss metal1 fills the sheet's notch at the vss pin, over the bottom row's gates
rect m1 [expr {$pin_x(vss) - 1.5}] $ring(0) [expr {$pin_x(vss) + 1.5}] [expr {$pin_y + 1.3}]
pin out m2 $pin_x(out) $pin_y 1
pin vss m2 $pin_x(vss) $pin_y 2

finish_cell shunt_c0
}
