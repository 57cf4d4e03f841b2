# nippy_tune: the low-pass macro, its core with the two X links, and the LEF abstract

source [file join [file dirname [file normalize [info script]]] draw.tcl]

run_script nippy_tune {

start_cell nippy_tune
put nippy_tune_core core 0 0

# the core's port places, read from the labels of its .mag (0.005 um units)
set file [open nippy_tune_core.mag]
foreach line [split [read $file] "\n"] {
    if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)$} $line - layer_name x y name]} {
        set place($name) [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
        set layer($name) [dict get {metal3 m3 metal4 m4 metal5 m5} $layer_name]
    }
}
close $file
proc centre {name} { return $::place($name) }

# the supply straps run the core's whole width, 2.5 um tall, at its top (vdd) and bottom (vss)
select top cell
lassign [box values] left bottom right top
set strap(vdd) [list $left [expr {$top - 2.5}] $right $top]
set strap(vss) [list $left $bottom $right [expr {$bottom + 2.5}]]

# X links: each sense port (metal3) lies just below its node's port (metal4) at the left edge
foreach {node sense} {x1 x1s x2 x2s} {
    lassign [centre $node] x node_y
    lassign [centre $sense] - sense_y
    set link_x [expr {$x + 0.6}]
    vwire m4 $link_x $sense_y $node_y 0.3
    via3 $link_x $sense_y
}

# pins on the same shapes as the core's, in the order of the subcircuit
# vdd and vss are labelled over the whole of their straps, so that the LEF pins are the straps.
set k 0
foreach name {vdd vss in out vcm ibias pd code0 code1 code2 code3} {
    lassign [centre $name] x y
    if {$name in {vdd vss}} {
        rect m3 {*}$strap($name)
        box values {*}$strap($name)
        label $name c m3
        port make [incr k]
        continue
    }
    pin $name $layer($name) $x $y [incr k]
}

finish_cell nippy_tune
lef write nippy_tune -hide
}
