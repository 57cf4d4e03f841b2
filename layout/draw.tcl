# Drawing procedures shared by every layout script; all coordinates in um.

proc grid {v} { expr {round($v * 200) / 200.0} }
# the box over two corners, on the grid
proc area {x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
}
proc rect {layer x1 y1 x2 y2} { area $x1 $y1 $x2 $y2; paint $layer }
proc cut {layer x1 y1 x2 y2} { area $x1 $y1 $x2 $y2; erase $layer }
proc pad {layer x y w h} { rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}] }
proc hwire {layer y x1 x2 {w 0.4}} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 {w 0.26}} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }
# a Manhattan path through x y pairs, each segment carried half a width past its ends so corners fill
proc path {layer w args} {
    set half [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# A via1 on a device column takes a tall metal1 pad, on a gate bar or a rail a wide one.
proc via1 {x y {wide 0}} {
    if {$wide} { pad m1 $x $y 0.32 0.26 } else { pad m1 $x $y 0.26 0.32 }
    pad m2 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
}
proc via2 {x y} { pad m2 $x $y 0.32 0.40; pad m3 $x $y 0.40 0.40; pad via2 $x $y 0.28 0.28 }
proc via3 {x y} { pad m3 $x $y 0.50 0.50; pad m4 $x $y 0.40 0.40; pad via3 $x $y 0.32 0.32 }
proc via4 {x y} { pad m4 $x $y 1.18 1.18; pad m5 $x $y 1.6 1.6; pad via4 $x $y 1.18 1.18 }
proc rail {x y} { via1 $x $y 1 }
proc ringtie {x y1 y2} { vwire m2 $x $y1 $y2 0.4; rail $x $y1; rail $x $y2 }
proc stack {x y {top 2} {wide 1}} {
    via1 $x $y $wide; via2 $x $y
    if {$top > 2} { via3 $x $y }
}
proc pin {name layer x y index} {
    pad $layer $x $y 0.3 0.3
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make $index
}

# a drawn cell with its own origin at (x, y), optionally mirrored top to bottom
proc put {cell inst x y {flip ""}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y] {*}$flip
    identify $inst
    select clear
}

# devices: generate, centre on (x, y) and keep the shape for the terminal procs
proc place {inst x y} {
    select cell $inst
    set bounds [box values]
    move to [grid [expr {$x - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]] \
        [grid [expr {$y - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]]
    select clear
}
proc mos {inst model w l nf x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $inst w $w l $l nf $nf {*}$args
    place $inst $x $y
    set ::device($inst) [list $x $y $w $l $nf [string index $model 0]]
    # a short gate's contact bar alone is under the metal1 minimum area
    if {$l < 0.5} { foreach side {-1 1} { pad m1 $x [gate $inst $side] 0.5 0.23 } }
}
# The kit's generator puts source and drain columns l + 0.29 apart about the device's centre,
# the gate contact bar w/2 + 0.275 (nfet) or w/2 + 0.32 (pfet) above or below it, ending
# l/2 - 0.02 (at least 0.145) beyond the outer gates' centres, and the guard ring's rows
# w/2 + 0.785 or w/2 + 0.83 out, its sides 0.57 beyond the outer columns. A placement that
# puts a ring on a rail folds w/2 + 0.83 or w/2 + 0.785 into one number.
proc col {inst k} {
    lassign $::device($inst) x y w l nf
    expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}
}
proc gate {inst side} {
    lassign $::device($inst) x y w l nf type
    expr {$y + $side * ($w / 2.0 + ($type eq "n" ? 0.275 : 0.32))}
}
proc ring {inst side} {
    lassign $::device($inst) x y w l nf type
    expr {$y + $side * ($w / 2.0 + ($type eq "n" ? 0.785 : 0.83))}
}
proc halfwidth {inst} {
    lassign $::device($inst) x y w l nf
    expr {$nf * ($l + 0.29) / 2.0 + 0.57}
}
proc gateends {inst} {
    lassign $::device($inst) x y w l nf
    set reach [expr {max($l / 2.0 - 0.02, 0.145)}]
    list [expr {[col $inst 0] + 0.145 - $reach + $l / 2.0}] [expr {[col $inst $nf] - 0.145 + $reach - $l / 2.0}]
}

# terminals: column k to height y2 on metal2, a gate bar up or down to a track, a source to its ring
proc drop {inst k y2 {end via2}} {
    set x [col $inst $k]
    set y [lindex $::device($inst) 1]
    via1 $x $y
    vwire m2 $x $y $y2
    if {$end ne ""} { $end $x $y2 }
}
# dx moves the stub off the column line that passes the same gate bar
proc stub {inst side dx y2} {
    set x [expr {[lindex $::device($inst) 0] + $dx}]
    set y [gate $inst $side]
    via1 $x $y 1
    vwire m2 $x $y $y2
    via2 $x $y2
}
proc strap {inst k side} { drop $inst $k [ring $inst $side] rail }

# A dummy is covered with metal1 out to the ring side that carries metal, so that
# gate, source, drain and body all sit on that rail.
proc dummy {inst side} {
    lassign $::device($inst) x y
    set half_x [expr {[halfwidth $inst] - 0.3}]
    set far [expr {[ring $inst [expr {-$side}]] + $side * 0.3}]
    rect m1 [expr {$x - $half_x}] $far [expr {$x + $half_x}] [ring $inst $side]
}
# metal1 line over the gate bars of a row
proc gateline {first last side} {
    set y [gate $first $side]
    hwire m1 $y [lindex [gateends $first] 0] [lindex [gateends $last] 1] 0.23
}
# diode: bridge a drain column to the gate bar on its side
# The kit's gate bar stops short of the outer columns, so metal1 runs along it to the column.
proc diode {inst k side} {
    set x [col $inst $k]
    lassign $::device($inst) centre_x centre_y w
    vwire m1 $x [expr {$centre_y + $side * $w / 2.0 - $side * 0.1}] [gate $inst $side] 0.23
    hwire m1 [gate $inst $side] $centre_x $x 0.23
}

# gate-capacitor leaves under a MIM: pin landings, and openings in a vss metal2 sheet and in
# the rings' metal1
# 1 um landing for the via stack a parent drops on a pin, on four via1 cuts
proc landing {x y} {
    pad m2 $x $y 1.0 1.0
    pad m1 $x $y 0.75 1.0
    foreach dx {-0.215 0.215} {
        foreach dy {-0.215 0.215} { pad via1 [expr {$x + $dx}] [expr {$y + $dy}] 0.26 0.26 }
    }
}
# A sheet keeps 1 um from the landings at pin_x and pin_y, so a via whose metal2 would come
# nearer is left out.
proc clear {x y} {
    foreach name [array names ::pin_x] {
        if {abs($x - $::pin_x($name)) < 1.7 && abs($y - $::pin_y) < 1.7} { return 0 }
    }
    return 1
}
# A ring's metal1 is opened 0.14 um each side of a gate wire w wide that crosses it. Its
# contacts are taken out 0.06 um further, so that the metal1 left keeps its enclosure of
# them (met1.5). The ring's li and taps stay whole.
proc gap {x y w} {
    set half [expr {$w / 2.0 + 0.14}]
    cut m1 [expr {$x - $half - 0.06}] [expr {$y - 0.2}] [expr {$x + $half + 0.06}] [expr {$y + 0.2}]
    foreach side {-1 1} {
        rect m1 [expr {$x + $side * $half}] [expr {$y - 0.115}] [expr {$x + $side * ($half + 0.06)}] [expr {$y + 0.115}]
    }
}

# Vias from every source and drain column up to the sheet, about one a pitch along the
# diffusion (which sits shift off the device's centre), and rails on the rings, for a list of
# {device bottom_ring top_ring}.
proc sheet_vias {devices shift pitch} {
    foreach entry $devices {
        lassign $entry name bottom upper
        lassign $::device($name) - centre_y w - nf
        set low [expr {$centre_y + $shift - $w / 2.0 + 0.3}]
        set high [expr {$centre_y + $shift + $w / 2.0 - 0.3}]
        set steps [expr {int(ceil(($high - $low) / $pitch))}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [col $name $k]
            for {set step 0} {$step <= $steps} {incr step} {
                set y [expr {$low + $step * ($high - $low) / $steps}]
                if {[clear $x $y]} { via1 $x $y }
            }
            foreach y [list $bottom $upper] { if {[clear $x $y]} { rail $x $y } }
        }
    }
}

# Each script draws one cell in build/layout, where the leaves it places were drawn before it.
# It deletes only its own .mag and .gds, because the generator cells and the other leaves
# there belong to the scripts that drew them.
proc start_cell {name} {
    file mkdir build/layout
    cd build/layout
    file delete -force $name.mag $name.gds
    load $name
    units microns
    box values 0 0 0 0
}

# saves the cell with every child that is not yet on disk, and writes its GDS
proc finish_cell {name} {
    select top cell
    writeall force $name {*}[cellname list children $name]
    gds write $name
}

# A script runs its body through this, because Magic exits 0 after a Tcl error.
proc run_script {name body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$name.tcl: $::errorInfo"
        exit 1
    }
    exit 0
}
