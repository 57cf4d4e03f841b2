# nippy_tune_core: the low-pass section as drawn, without the x to xs links

source [file join [file dirname [file normalize [info script]]] draw.tcl]

run_script nippy_tune_core {

start_cell nippy_tune_core

# Conveyor 1 is placed upside down under conveyor 2, so that both face the channel between
# them with their bias and signal pins. A point (x, y) of the conveyor's own drawing is at
# (x, 89.975 - y) in conveyor 1 and at (x, top + y) in conveyor 2.
set first_flip 89.975
proc first {y} { expr {$::first_flip - $y} }
proc second {y} { expr {$::second_base + $y} }

# channel: strip tracks from the bottom up, then the leaf row
# The ladder's nets alternate with quiet ones, so that no two of them run side by side.
# A conveyor 1 pin that rises to its track must meet it below any conveyor 2 pin of another
# net that comes down at the same place (vcm below in and out, in below c2).
set strip_base 92.6
set strip_pitch 1.0
set strip_nets {vss vcm out vdd in vbcn c2 vbcp ibias vbtail pdb vbq gp pd holdb code0 code1 code2 code3}
foreach net $strip_nets k [lsearch -all $strip_nets *] { set track($net) [expr {$strip_base + $strip_pitch * $k}] }
set row_y [expr {$track(code3) + 1.6}]

# leaves of the row: R0 bank on the left, under the conveyors' pin drops, bias on the right
# Both have their pins along their bottom edges; each list gives a pin's x in the leaf's own
# drawing, and its net.
set r0_x 4.5
set r0_height 64.71
set r0_pins {
    84.69 out  82.59 vcm  1.48 code0  3.91 code1  6.34 code2  8.77 code3  10.785 vdd  13.0 vss
}
set bias_x 102.0
set bias_height 52.0
set bias_pins {
    3.0 vbcn  5.0 vbcp  7.0 vbtail  9.0 pdb  11.0 vbq  13.0 gp  15.0 pd  17.0 holdb
    19.0 vdd  21.0 vss  23.0 ibias  25.0 vcm  27.0 out  29.0 c2
}
set row_height [expr {max($r0_height, $bias_height)}]
set second_base [expr {$row_y + $row_height + 2.3}]
set second_top [second 89.975]

# metal4 from a point down or up to a net's track, and a metal5 riser from a point to it
proc to_track {x y net} {
    vwire m4 $x $y $::track($net) 0.3
    via3 $x $::track($net)
}
proc riser {x y net} {
    via4 $x $y
    vwire m5 $x $y $::track($net) 1.6
    via4 $x $::track($net)
    via3 $x $::track($net)
}

# edges, left strip and right column
set left_edge -8.0
set bottom_edge -3.5
set top_edge [expr {$second_top + 3.5}]
set x_leg -1.2
set resistor_x -4.0
set cap_x 225.0
set riser_x {242.0 243.0 244.0 245.0}
set code_x {6.3 13.09 19.88 26.67}
set pd_x 57.0
set vss_x 263.0
set right_edge 265.0

# conveyors
put dvcc conveyor1 0 $first_flip v
put dvcc conveyor2 0 $second_base

# spines joined across the channel, vss down to the bottom strap and vdd up to the top one
foreach {net x} {vss 0.4 vdd 1.2 vbcn 2.0 vbcp 2.8} {
    vwire m2 $x 90.0 $second_base 0.5
}
vwire m2 0.4 -2.25 0.5 0.5
via2 0.4 -2.25
vwire m2 1.2 [expr {$second_top - 0.5}] [expr {$top_edge - 2.25}] 0.5
via2 1.2 [expr {$top_edge - 2.25}]

# supply straps
rect m3 $left_edge $bottom_edge $right_edge [expr {$bottom_edge + 2.5}]
rect m3 $left_edge [expr {$top_edge - 2.5}] $right_edge $top_edge

# strip tracks, with vcm reaching the X resistors on the left
foreach net $strip_nets {
    set start [expr {$net eq "vcm" ? -3.6 : 0.0}]
    hwire m3 $track($net) $start $vss_x
}
foreach {net x} {vss 0.4 vdd 1.2 vbcn 2.0 vbcp 2.8} { via2 $x $track($net) }

# conveyor pins: each drops on metal4 from its own via into the channel and meets its track
# The Y and vcm pins of the input stage are taken at separate places along their tracks.
# gp, vbq and pd are first extended on metal3 to the left, clear of the quasi-floating
# gate line that the conveyor's metal4 carries along its bottom edge. Each row gives the
# pin's place in conveyor 1 and 2, its layer of access and its net in each conveyor.
set taps {
    y1     8.5  8.5  10.35  3 in     c2
    y2     9.5  11.5 11.15  3 out    vcm
    vcm    10.5 10.5 12.75  3 vcm    vcm
    vbtail 14.3 14.3 22.025 1 vbtail vbtail
    pdb    40.0 40.0 8.75   3 pdb    pdb
    zn     46.5 46.5 12.0   2 vcm    in
    vbq    51.0 51.0 11.15  3 vbq    vbq
    gp     53.0 53.0 11.95  3 gp     gp
    pd     57.0 57.0 20.3   3 pd     pd
    holdb  61.7 61.7 10.35  3 holdb  holdb
}
foreach {pin first_x second_x y layer first_net second_net} $taps {
    foreach side {first second} {
        set x [set ${side}_x]
        set net [set ${side}_net]
        set core_y [$side $y]
        switch $layer {
            1 { via1 $x $core_y 1; via2 $x $core_y; via3 $x $core_y }
            2 { via2 $x $core_y; via3 $x $core_y }
            3 { via3 $x $core_y }
        }
        to_track $x $core_y $net
    }
}
foreach side {first second} {
    hwire m3 [$side 11.15] 51.0 69.3
    hwire m3 [$side 11.95] 53.0 61.7
    hwire m3 [$side 20.3] 57.0 59.0
}

# code lines on metal5 from the top edge through conveyor 2, the strip and into conveyor 1
# Conveyor 2's Z- switches take the code too; conveyor 1's are held at vss.
foreach bit {0 1 2 3} x $code_x {
    vwire m5 $x [first 42.55] $top_edge 1.6
    foreach y [list [first 42.55] [second 42.55] [second 79.65] $track(code$bit)] {
        via3 $x $y
        via4 $x $y
    }
    via3 $x [first 79.65]
    vwire m4 $x [first 79.65] [expr {$bottom_edge + 1.25}] 0.3
    via3 $x [expr {$bottom_edge + 1.25}]
}

# power-down: metal5 from the top edge to conveyor 2, then metal4 down to conveyor 1
vwire m5 $pd_x [second 20.3] $top_edge 1.6
via4 $pd_x [second 20.3]

# X nodes: metal4 to the left strip, down (conveyor 2) or up (conveyor 1) to the X resistor,
# with a stub to the port beside the sense line's port
foreach side {first second} leg_end [list 86.0 [second 3.3]] head_y [list 87.3 [second 2.0]] \
        port_y [list 79.0 [second 11.0]] {
    set node_y [$side 43.67]
    set head_x [expr {$resistor_x - 0.74}]
    via3 71.875 $node_y
    path m4 0.3 71.875 $node_y $x_leg $node_y $x_leg $leg_end $head_x $leg_end $head_x $head_y
    via3 $head_x $head_y
    hwire m4 $port_y $x_leg $left_edge 0.3
    hwire m3 [$side 11.95] 4.4 $left_edge 0.4
    via3 [expr {$resistor_x + 0.74}] $head_y
    to_track [expr {$resistor_x + 0.74}] $head_y vcm
}
put x_resistor r1 $resistor_x 67.075 v
put x_resistor r3 $resistor_x [second 22.225]
foreach y [list 88.945 [second 0.355]] {
    hwire m3 $y $resistor_x 0.4
    via2 0.4 $y
}

# gate-line capacitors beside each conveyor's MIM, whose bottom plate (gn) is on the metal4
# strip at that conveyor's right edge
foreach name {g1 g2} y [list 40.0 [second 50.0]] {
    put gate_line_cap $name $cap_x $y
    rect m4 209.7 [expr {$y - 1.0}] 212.5 [expr {$y + 1.0}]
    hwire m3 $y 238.0 $vss_x 1.0
    via3 $vss_x $y
}

# Z+ outputs: conveyor 1's into C2 and the c2 track, conveyor 2's into the out track
# Each leaves its conveyor on metal4 near the bottom edge and reaches the strip on metal5,
# over the quasi-floating gate line.
foreach side {first second} level {3.5 4.0} riser {91.5 96.0} net {c2 out} {
    set y [$side $level]
    via2 117.24 [$side 43.67]
    via3 117.24 [$side 43.67]
    path m4 0.3 117.24 [$side 43.67] 117.24 $y $riser $y
    riser $riser $y $net
}
path m4 0.3 117.24 [first 3.5] 132.0 [first 3.5]

# C2 and C0 under each conveyor's MIM, which leaves the ground below it free of devices
# Each leaf's signal pin takes a via stack from its conveyor's Z+ route; their vss pins are
# joined on metal5 over the quasi-floating gate line to the vss track between them.
put integrator c2_integrator 127.6 [expr {[first 3.5] - 84.57}]
put shunt_c0 c0_shunt 127.6 [second 1.0]
foreach y [list [first 3.5] [second 2.5]] {
    via3 132.0 $y
    via2 132.0 $y
    via2 138.0 $y
    via3 138.0 $y
    via4 138.0 $y
}
vwire m5 138.0 [first 3.5] [second 2.5] 1.6
via4 138.0 $track(vss)
via3 138.0 $track(vss)

# C0 to the out track on a metal5 riser of its own
path m4 0.3 132.0 [second 2.5] 100.0 [second 2.5]
riser 100.0 [second 2.5] out

# R0 bank pins: metal2 from each pad down to its track
put r0_bank r0 $r0_x $row_y
foreach {pin_x net} $r0_pins {
    set x [expr {$r0_x + $pin_x}]
    vwire m2 $x [expr {$row_y + 0.15}] $track($net) 0.3
    via2 $x $track($net)
}

# bias pins: metal4 from each pad down to its track
# The via sits a little low on the pad, because the bias's MIMs keep metal3 1.34 um away.
put bias bias $bias_x $row_y
foreach {pin_x net} $bias_pins {
    set x [expr {$bias_x + $pin_x}]
    via3 $x [expr {$row_y + 0.17}]
    to_track $x [expr {$row_y + 0.17}] $net
}

# risers from the bottom edge: in, out, vcm and ibias
foreach net {in out vcm ibias} x $riser_x { to_track $x $bottom_edge $net }

# vss on the right, from the bottom strap past the bias to conveyor 2's C0
vwire m4 $vss_x [expr {$bottom_edge + 1.25}] [second 50.0] 1.0
foreach y [list [expr {$bottom_edge + 1.25}] $track(vss)] { via3 $vss_x $y }

# ports, in the order of the subcircuit
set k 0
foreach {name layer x y} [list \
    vdd m3 [expr {$left_edge + 0.3}] [expr {$top_edge - 1.25}] \
    vss m3 [expr {$left_edge + 0.3}] [expr {$bottom_edge + 1.25}] \
    in m4 [lindex $riser_x 0] [expr {$bottom_edge + 0.3}] \
    out m4 [lindex $riser_x 1] [expr {$bottom_edge + 0.3}] \
    vcm m4 [lindex $riser_x 2] [expr {$bottom_edge + 0.3}] \
    ibias m4 [lindex $riser_x 3] [expr {$bottom_edge + 0.3}] \
    pd m5 $pd_x [expr {$top_edge - 0.8}] \
    code0 m5 [lindex $code_x 0] [expr {$top_edge - 0.8}] \
    code1 m5 [lindex $code_x 1] [expr {$top_edge - 0.8}] \
    code2 m5 [lindex $code_x 2] [expr {$top_edge - 0.8}] \
    code3 m5 [lindex $code_x 3] [expr {$top_edge - 0.8}] \
    x1 m4 [expr {$left_edge + 0.3}] 79.0 \
    x1s m3 [expr {$left_edge + 0.3}] [first 11.95] \
    x2 m4 [expr {$left_edge + 0.3}] [second 11.0] \
    x2s m3 [expr {$left_edge + 0.3}] [second 11.95]] {
    pin $name $layer $x $y [incr k]
}

finish_cell nippy_tune_core
}
