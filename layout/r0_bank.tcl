# r0_bank: the termination's fifteen switched res_high_po units, drawn from the kit's device generators

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# contact and metal1 over one head of a bent resistor, which the generator leaves bare
proc head {x y} {
    pad viali $x $y 0.84 1.985
    pad m1 $x $y 0.9 2.105
}

run_script r0_bank {

start_cell r0_bank

# unit: a snake of three segments, reaching 2.68 um past them at each end to its heads'
# outer edges, over a switch set 0.52 um left so that its first drain is under the bottom head
set segment_l 55.565
set segment_pitch 1.48
set unit_pitch [expr {3 * $segment_pitch}]
set snake_reach [expr {$segment_l / 2.0 + 2.68}]
set head_reach [expr {$snake_reach - 1.08}]
set switch_dx -0.52

# bit of each column, D for a dummy
set order {D 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 D}
set array_x 12.55
set inverter_x 1.48
set inverter_pitch 2.43

# rows: the n-tap under the switches and the inverters' pfets, the inverters' nfets above
# The resistors' poly starts 0.49 um above the switch gates, which also keeps the two
# p+ implants 0.38 um apart.
set tap_y 0.265
set switch_y [expr {$tap_y + 1.52}]
set pmos_y [expr {$tap_y + 1.155}]
set nmos_y [expr {$pmos_y + 2.635}]
set resistor_y [expr {$switch_y + 1.8 + $snake_reach}]
set well_top [expr {$switch_y + 1.49}]
array set track {vss 1.2 cb0 1.7 vcm 2.2 cb1 2.7 cb2 3.2 cb3 3.7}

set last [expr {[llength $order] - 1}]
set right_x [expr {$array_x + $last * $unit_pitch}]
set out_x [expr {$right_x + 1.1}]
set vcm_x [expr {$right_x - 1.0}]
set vss_x [expr {$array_x + 0.45}]
set top_head_y [expr {$resistor_y + $head_reach}]
set bottom_head_y [expr {$resistor_y - $head_reach}]

# code inverters
# The gate contacts leave no room for a metal1 strap, so each source reaches its ring on li.
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$inverter_x + $k * $inverter_pitch}]
    mos ip$k pfet_01v8 1 1 1 $x $pmos_y topc 0 viagb 100
    mos in$k nfet_01v8 0.5 1 1 $x $nmos_y botc 0 viagt 100
    rect li [expr {$x - 1.3}] [expr {$pmos_y + 0.03}] [col ip$k 0] [expr {$pmos_y + 0.33}]
    rect li [expr {$x - 1.3}] [expr {$nmos_y - 0.305}] [col in$k 0] [expr {$nmos_y - 0.005}]
    vwire m1 $x [expr {$pmos_y - 0.64}] [expr {$nmos_y + 0.37}] 0.23
    vwire m1 [col ip$k 1] [expr {$pmos_y - 0.32}] [expr {$nmos_y + 0.095}] 0.23
    via1 [col ip$k 1] $track(cb$k)
    set end_x [expr {$array_x + [lindex [lsearch -all $order $k] end] * $unit_pitch + $switch_dx - 2.22}]
    hwire m2 $track(cb$k) [col ip$k 1] $end_x 0.26
    via1 $x [expr {$pmos_y - 0.64}] 1
    vwire m2 $x 0.15 [expr {$pmos_y - 0.64}]
}
set block_right [expr {$inverter_x + 3 * $inverter_pitch + 1.215}]
set vdd_x [expr {$block_right + 0.8}]

# n-tap row and well, which stays under the nfets' rings and rises over the switches
set tap_left [expr {$block_right - 0.2}]
set tap_right [expr {$right_x - $unit_pitch + 2.0}]
rect nsubdiff $tap_left [expr {$tap_y - 0.085}] $tap_right [expr {$tap_y + 0.085}]
rect nsubdiffcont [expr {$tap_left + 0.2}] [expr {$tap_y - 0.085}] [expr {$tap_right - 0.2}] [expr {$tap_y + 0.085}]
rect viali [expr {$tap_left + 0.2}] [expr {$tap_y - 0.085}] [expr {$tap_right - 0.2}] [expr {$tap_y + 0.085}]
rect li [expr {$tap_left + 0.1}] [expr {$tap_y - 0.085}] [expr {$tap_right - 0.1}] [expr {$tap_y + 0.085}]
hwire m1 $tap_y [expr {$inverter_x - 1.19}] $tap_right 0.23
rect nwell 0 0 [expr {$tap_right + 0.265}] [expr {$pmos_y + 1.42}]
rect nwell [expr {$block_right + 0.5}] 0 [expr {$tap_right + 0.265}] $well_top

# units
foreach bit $order j [lsearch -all $order *] {
    set x [expr {$array_x + $j * $unit_pitch}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 r$j w 1 l $segment_l wmax 1 nx 3 snake 1 guard 0
    place r$j $x $resistor_y
    set bottom_x [expr {$x - $segment_pitch}]
    set top_x [expr {$x + $segment_pitch}]
    head $bottom_x $bottom_head_y
    head $top_x $top_head_y
    if {$bit eq "D"} {
        # both heads of a dummy on vss
        vwire m1 $bottom_x $track(vss) $top_head_y 0.5
        hwire m1 $top_head_y $bottom_x $top_x 0.5
        via1 $bottom_x $track(vss)
        continue
    }
    via1 $top_x $top_head_y

    # switch: sources on vcm, drains up to the bottom head, gates down and over to the code line.
    # The switch has gate contacts on its bottom side only, so its cell is centred
    # 0.085 um above the channel's origin.
    set switch_x [expr {$x + $switch_dx}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt s$j w 2 l 0.35 nf 5 guard 0 topc 0 botc 1
    place s$j $switch_x [expr {$switch_y + 0.085}]
    set ::device(s$j) [list $switch_x $switch_y 2 0.35 5 p]
    foreach k {0 2 4} { via1 [col s$j $k] $track(vcm) }
    foreach k {1 3 5} { vwire m1 [col s$j $k] [expr {$switch_y + 1.0}] [expr {$switch_y + 1.55}] 0.23 }
    hwire m1 [expr {$switch_y + 1.435}] [col s$j 1] [col s$j 5] 0.23
    vwire m1 [col s$j 1] [expr {$switch_y + 1.0}] $bottom_head_y 0.23
    set gate_x [expr {$switch_x - 2.22}]
    hwire m1 [expr {$switch_y - 1.14}] [expr {$gate_x - 0.13}] [expr {$switch_x + 1.435}] 0.23
    vwire m1 $gate_x [expr {$switch_y - 1.14}] $track(cb$bit)
    via1 $gate_x $track(cb$bit) 1
}

# vss and vcm lines, nfet rings to the first dummy
hwire m2 $track(vss) [expr {$array_x - $segment_pitch}] [expr {$right_x - $segment_pitch}] 0.26
hwire m2 $track(vcm) [col s1 0] $vcm_x 0.26
hwire m1 [expr {$nmos_y + 0.88}] [expr {$inverter_x - 1.19}] [expr {$array_x - $segment_pitch}] 0.23

# out along the top heads and down the right edge
set first_x [expr {$array_x + $unit_pitch}]
hwire m2 $top_head_y [expr {$first_x + $segment_pitch}] [expr {$out_x + 0.2}]
vwire m2 $out_x 0.15 $top_head_y 0.4

# pin stubs
# vdd lands 0.35 um above the tap row, because a label on the via would leave metal2.
vwire m1 $vdd_x $tap_y 0.6 0.32
via1 $vdd_x 0.6 1
vwire m2 $vdd_x 0.15 0.6
vwire m2 $vss_x 0.15 $track(vss)
vwire m2 $vcm_x 0.15 $track(vcm)

# ports, in the order of the subcircuit
set k 0
foreach {name x} [list out $out_x vcm $vcm_x \
        code0 $inverter_x code1 [expr {$inverter_x + $inverter_pitch}] \
        code2 [expr {$inverter_x + 2 * $inverter_pitch}] code3 [expr {$inverter_x + 3 * $inverter_pitch}] \
        vdd $vdd_x vss $vss_x] {
    pin $name m2 $x 0.15 [incr k]
}

finish_cell r0_bank
}
