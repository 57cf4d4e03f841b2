# integrator: C2 of nfet gate behind its lead resistor rc, drawn under the conveyor's MIM

source [file join [file dirname [file normalize [info script]]] draw.tcl]

run_script integrator {

start_cell integrator

# C2 unit: finger width, fingers a row, rows
set finger_w 27.29
set fingers 18
set rows 3
set gate_l 4

# lead resistor rc, 2/0.65 of res_high_po
set rc_w 2.0
set rc_l 0.65

# floorplan: ring lines from the bottom up, pins 1.5 um under the top edge
# Each row has gate contacts on its lower side only, so its rings are w + 1.26 apart and its
# diffusion sits 0.155 um above their middle. A finger under 28.7 um keeps every source and
# drain within 15 um of a tap (LU.2).
# Only li, metal1 and metal2 are drawn, and no via2, because the MIM lies over the cell.
# The MIM's bottom plate is another circuit's gate line, so c2b keeps to poly, li and metal1
# and every metal2 over it is a vss sheet.
set pitch [expr {$gate_l + 0.29}]
set last [expr {$rows - 1}]
for {set j 0} {$j <= $rows} {incr j} { set ring($j) [expr {0.21 + $j * ($finger_w + 1.26)}] }
set top [expr {$ring($rows) + 0.21}]
set pin_y [expr {$top - 1.5}]
array set pin_x {c2 4.4 vss 10.4}
set array_x [expr {0.78 + $fingers * $pitch / 2.0}]
set diffusion_shift 0.155
set trunk_w 3.0
set tie_w 0.5
set via_pitch 2.5

# rc stands over the top row's first finger, which is cut short so that its tap keeps 0.48 um
# from rc's poly, whose end is 2.405 um below rc's centre
set rc_x [expr {0.78 + $pitch / 2.0}]
set rc_y [expr {$pin_y - 1.325}]
set corner_w [expr {floor(($rc_y - 2.97 - $ring($last) - 1.26) * 100) / 100.0}]
set corner_top [expr {$ring($last) + $corner_w + 1.26}]


# gate rows; the corner finger has a ring of its own, so the rest of the top row sits
# 1.14 um right of the full rows
set bars {topc 0 botc 1 viagt 100 viagb 100}
for {set j 0} {$j < $last} {incr j} {
    set upper $ring([expr {$j + 1}])
    mos row$j nfet_01v8 $finger_w $gate_l $fingers $array_x [expr {($ring($j) + $upper) / 2.0}] {*}$bars
    lappend devices [list row$j $ring($j) $upper]
}
mos corner nfet_01v8 $corner_w $gate_l 1 $rc_x [expr {($ring($last) + $corner_top) / 2.0}] {*}$bars
mos row$last nfet_01v8 $finger_w $gate_l [expr {$fingers - 1}] [expr {$array_x + $pitch / 2.0 + 1.14}] \
    [expr {($ring($last) + $ring($rows)) / 2.0}] {*}$bars
lappend devices [list corner $ring($last) $corner_top] [list row$last $ring($last) $ring($rows)]

# lead resistor
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 rc w $rc_w l $rc_l wmax $rc_w guard 0
place rc $rc_x $rc_y

# The generated cells are flattened in place, because rings shared by devices of different
# sizes would otherwise carry two misaligned grids of contact cuts, and because the gate
# wires below open the rings' metal1.
foreach entry $devices { flatten -doinplace [lindex $entry 0] }
flatten -doinplace rc

# sources and drains: vias up to the sheet along every column, rails on the rings
sheet_vias $devices $diffusion_shift $via_pitch

# gate lines, widened toward the ring below because they are in series with rc
for {set j 0} {$j < $last} {incr j} {
    hwire m1 [expr {$ring($j) + 0.45}] {*}[gateends row$j] 0.35
}
hwire m1 [expr {$ring($last) + 0.45}] [lindex [gateends corner] 0] [lindex [gateends row$last] 1] 0.35

# gate lines tied on metal1: a trunk over the first finger from rc's lower head down to the
# bottom row, and a tie over the last finger of the full rows, each through gaps in the
# metal1 of the rings it crosses
foreach y [list $ring(1) $ring($last) $corner_top] { gap $rc_x $y $trunk_w }
vwire m1 $rc_x [expr {$ring(0) + 0.45}] [expr {$rc_y - 1.325}] $trunk_w
set tie_x [expr {0.78 + ($fingers - 0.5) * $pitch}]
foreach y [list $ring(1) $ring($last)] { gap $tie_x $y $tie_w }
vwire m1 $tie_x [expr {$ring(0) + 0.45}] [expr {$ring($last) + 0.45}] $tie_w

# vss shield over the whole cell, notched 1 um around the pin landings
rect m2 [expr {[col row0 0] - 0.655}] [expr {$ring(0) - 0.085}] \
    [expr {[col row$last [expr {$fingers - 1}]] + 0.655}] [expr {$ring($rows) + 0.085}]
foreach name {c2 vss} {
    cut m2 [expr {$pin_x($name) - 1.5}] [expr {$pin_y - 1.5}] [expr {$pin_x($name) + 1.5}] $top
}

# pins, in the order of the subcircuit
landing $pin_x(c2) $pin_y
rect m1 [expr {$rc_x + 0.5}] [expr {$pin_y - 0.5}] $pin_x(c2) [expr {$pin_y + 0.5}]
landing $pin_x(vss) $pin_y
# vss metal1 fills the sheet's notch at the vss pin, over the top row's gates
rect m1 [expr {$pin_x(vss) - 1.5}] [expr {$pin_y - 1.3}] [expr {$pin_x(vss) + 1.5}] $ring($rows)
pin c2 m2 $pin_x(c2) $pin_y 1
pin vss m2 $pin_x(vss) $pin_y 2

finish_cell integrator
}
