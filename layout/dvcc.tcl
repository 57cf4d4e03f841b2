# dvcc: one differential voltage current conveyor, drawn from the kit's device generators

source [file join [file dirname [file normalize [info script]]] draw.tcl]

run_script dvcc {

start_cell dvcc

# floorplan: the left spine's lines, the input stage's left edge, each array's first column and pitch
array set spine {vss 0.4 vdd 1.2 vbcn 2.0 vbcp 2.8}
set dda_x 4.0
set zplus_x 34.0
set zminus_x [expr {$zplus_x + 0.5}]
set zplus_pitch 4.43
set zminus_pitch 5.43

# bottom strip rows, eight metal3 tracks between the load and input rows, four across the resistor row
set load_y 0.0
set input_y 15.5
set resistor_y 19.9
set tail_y 25.3
for {set k 0} {$k < 8} {incr k} { set strip_track($k) [expr {7.15 + 0.8 * $k}] }
for {set k 0} {$k < 4} {incr k} { set resistor_track($k) [expr {$resistor_y - 1.2 + 0.8 * $k}] }

# Z+ array rows and tracks; its units are pn (NMOS mirror), pc (NMOS cascode), qc (PMOS
# cascode) and qm (PMOS mirror), numbered by column
set zplus_row(nmos_mirror) 32.17
set zplus_row(nmos_cascode) [expr {$zplus_row(nmos_mirror) + 8.4}]
set zplus_row(pmos_cascode) [expr {$zplus_row(nmos_cascode) + 8.0}]
set zplus_row(pmos_mirror) [expr {$zplus_row(pmos_cascode) + 11.46}]
for {set k 0} {$k < 6} {incr k} {
    set zplus_nmos_track($k) [expr {$zplus_row(nmos_mirror) + 2.575 + 0.8 * $k}]
    set zplus_pmos_track($k) [expr {$zplus_row(pmos_mirror) - 5.52 + 0.8 * $k}]
}
set zplus_nmos_output_y [expr {$zplus_row(nmos_cascode) + 2.3}]
set x_node_y [expr {$zplus_row(nmos_cascode) + 3.1}]
set zplus_pmos_output_y [expr {$zplus_row(nmos_cascode) + 3.9}]

# Z- array rows and tracks, upside down; its units are nn, nc, mc and mm in the same order,
# and its cascodes' drains run to the md and nd lines of the Z- mirrors
set zminus_row(pmos_mirror) [expr {$zplus_row(pmos_mirror) + 9.96}]
set zminus_row(pmos_cascode) [expr {$zminus_row(pmos_mirror) + 7.4}]
set zminus_row(nmos_cascode) [expr {$zminus_row(pmos_cascode) + 5.0}]
set zminus_row(nmos_mirror) [expr {$zminus_row(nmos_cascode) + 6.0}]
for {set k 0} {$k < 5} {incr k} {
    set zminus_pmos_track($k) [expr {$zminus_row(pmos_mirror) + 2.62 + 0.8 * $k}]
    set zminus_nmos_track($k) [expr {$zminus_row(nmos_cascode) + 1.2 + 0.8 * $k}]
}
set nd_line_y [expr {$zminus_row(pmos_cascode) + 2.2}]
set md_line_y [expr {$zminus_row(pmos_cascode) + 3.0}]
set nd_riser_x [expr {$zminus_x + 91.3}]
set md_riser_x [expr {$nd_riser_x + 1.0}]
set mim_x [expr {$md_riser_x + 42.4}]
set mim_y 47.5

# Z+ array: bit of each column, O for the X driver's own pair, D for a dummy.
# The PMOS rows sit 0.25 um right of the NMOS rows so that both cascode drains of a
# column line up, which keeps X one straight metal3 line with nothing above it.
# Z+ itself runs on metal2 under that line.
set zplus_order {D 3 2 3 1 3 2 3 O 0 O 3 2 3 1 3 2 3 D}
foreach bit $zplus_order j [lsearch -all $zplus_order *] {
    set nmos_x [expr {$zplus_x + $j * $zplus_pitch}]
    set pmos_x [expr {$nmos_x + 0.25}]
    mos pn$j nfet_01v8 3 3 1 $nmos_x $zplus_row(nmos_mirror) viagb 100
    mos pc$j nfet_01v8 2 0.5 1 [expr {$nmos_x + 2.04}] $zplus_row(nmos_cascode) viagt 100
    mos qc$j pfet_01v8 6 0.5 1 [expr {$pmos_x + 1.79}] $zplus_row(pmos_cascode) viagb 100
    mos qm$j pfet_01v8_lvt 12 2.5 1 $pmos_x $zplus_row(pmos_mirror) viagt 100
    if {$bit eq "D"} {
        dummy pn$j -1; dummy pc$j 1; dummy qc$j -1; dummy qm$j 1
        continue
    }
    if {$bit eq "O"} {
        set nmos_track $zplus_nmos_track(1)
        set pmos_track $zplus_pmos_track(1)
    } else {
        set nmos_track $zplus_nmos_track([expr {$bit + 2}])
        set pmos_track $zplus_pmos_track([expr {$bit + 2}])
    }
    strap pn$j 0 -1
    drop pn$j 1 $zplus_row(nmos_cascode) via1
    stub pc$j -1 0.08 $nmos_track
    strap qm$j 0 1
    drop qm$j 1 $zplus_row(pmos_cascode) via1
    stub qc$j 1 0.08 $pmos_track
    if {$bit eq "O"} {
        stack [col pc$j 1] $zplus_row(nmos_cascode) 2 0
        stack [col qc$j 1] $zplus_row(pmos_cascode) 2 0
        vwire m3 [col pc$j 1] $zplus_row(nmos_cascode) $zplus_row(pmos_cascode) 0.4
        lappend x_columns [col pc$j 1]
        lappend driver_nmos_columns [col pn$j 1]
        lappend driver_pmos_columns [col qm$j 1]
    } else {
        drop pc$j 1 $zplus_nmos_output_y ""
        drop qc$j 1 $zplus_pmos_output_y ""
    }
}
set zplus_last [expr {[llength $zplus_order] - 1}]

# X node, and the shared drains of the X driver's pair
hwire m3 $x_node_y {*}$x_columns
foreach x $driver_nmos_columns { via2 $x $zplus_nmos_track(0) }
foreach x $driver_pmos_columns { via2 $x $zplus_pmos_track(0) }
hwire m3 $zplus_nmos_track(0) {*}$driver_nmos_columns
hwire m3 $zplus_pmos_track(0) {*}$driver_pmos_columns

# Z+ rails, gate lines, outputs
gateline pn1 pn[expr {$zplus_last - 1}] 1
gateline qm1 qm[expr {$zplus_last - 1}] -1
hwire m1 [ring pc0 1] [expr {$zplus_x + 1.0}] [expr {$zplus_x + $zplus_last * $zplus_pitch + 3.0}] 0.23
hwire m1 [ring qc0 -1] [expr {$zplus_x + 1.25}] [expr {$zplus_x + $zplus_last * $zplus_pitch + 3.25}] 0.23
hwire m1 [ring qm0 1] $spine(vdd) [expr {$zplus_x + $zplus_last * $zplus_pitch + 2.2}] 0.23
set zplus_output_x [expr {$zplus_x + $zplus_last * $zplus_pitch + 3.5}]
hwire m2 $zplus_nmos_output_y [col pc1 1] $zplus_output_x
hwire m2 $zplus_pmos_output_y [col qc1 1] $zplus_output_x
vwire m2 $zplus_output_x $zplus_nmos_output_y $zplus_pmos_output_y 0.4
ringtie [expr {$zplus_x + 2.04}] [ring pn0 -1] [ring pc0 1]
ringtie [expr {$zplus_x + 2.04}] [ring qc0 -1] [ring qm0 1]
set zplus_end_x [expr {$zplus_x + ($zplus_last - 1) * $zplus_pitch}]
stack [expr {$zplus_end_x + 1.0}] [gate pn1 1]
hwire m3 [gate pn1 1] [expr {$zplus_end_x + 1.0}] [expr {$mim_x - 40.0}]
stack [expr {$zplus_end_x + 1.05}] [gate qm1 -1] 3
hwire m4 [gate qm1 -1] [expr {$zplus_end_x + 1.05}] [expr {$mim_x - 38.0}]
for {set k 1} {$k < 6} {incr k} {
    hwire m3 $zplus_nmos_track($k) $spine(vbcn) [expr {$zplus_end_x + 2.12}]
    hwire m3 $zplus_pmos_track($k) $spine(vbcp) [expr {$zplus_end_x + 2.12}]
}
rect nwell [expr {$zplus_x - 2.0}] [expr {$zplus_row(pmos_cascode) - 4.095}] \
    [expr {$zminus_x + 16 * $zminus_pitch + 2.25}] [expr {$zminus_row(pmos_cascode) + 1.845}]

# Z- array
set zminus_order {D 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 D}
foreach bit $zminus_order j [lsearch -all $zminus_order *] {
    set column_x [expr {$zminus_x + $j * $zminus_pitch}]
    mos nn$j nfet_01v8 1 4 1 $column_x $zminus_row(nmos_mirror) viagt 100
    mos nc$j nfet_01v8 0.5 0.5 1 [expr {$column_x + 2.54}] $zminus_row(nmos_cascode) viagb 100
    mos mc$j pfet_01v8 1.5 0.5 1 [expr {$column_x + 1.79}] $zminus_row(pmos_cascode) viagt 100
    mos mm$j pfet_01v8_lvt 3 2.5 1 $column_x $zminus_row(pmos_mirror) viagb 100
    if {$bit eq "D"} {
        dummy nn$j 1; dummy nc$j -1; dummy mc$j 1; dummy mm$j -1
        continue
    }
    strap nn$j 0 1
    drop nn$j 1 $zminus_row(nmos_cascode) via1
    stub nc$j 1 0.08 $zminus_nmos_track([expr {$bit + 1}])
    strap mm$j 0 -1
    drop mm$j 1 $zminus_row(pmos_cascode) via1
    stub mc$j -1 0.08 $zminus_pmos_track([expr {$bit + 1}])
    drop nc$j 1 $md_line_y ""
    drop mc$j 1 $nd_line_y ""
}
set zminus_last [expr {[llength $zminus_order] - 1}]
gateline nn1 nn[expr {$zminus_last - 1}] -1
gateline mm1 mm[expr {$zminus_last - 1}] 1
hwire m1 [ring nn0 1] $spine(vss) [expr {$zminus_x + $zminus_last * $zminus_pitch + 2.7}] 0.23
hwire m1 [ring nc0 -1] [expr {$zminus_x + 1.5}] [expr {$zminus_x + $zminus_last * $zminus_pitch + 3.5}] 0.23
hwire m1 [ring mc0 1] [expr {$zminus_x + 0.75}] [expr {$zminus_x + $zminus_last * $zminus_pitch + 2.75}] 0.23
rect m1 $spine(vdd) [expr {[ring qm0 1] - 0.115}] [expr {$zminus_x + $zminus_last * $zminus_pitch + 2.0}] [expr {[ring mm0 -1] + 0.115}]
hwire m2 $md_line_y [col nc1 1] $md_riser_x
hwire m2 $nd_line_y [col mc1 1] $nd_riser_x
ringtie [expr {$zminus_x + 2.54}] [ring nc0 -1] [ring nn0 1]
ringtie [expr {$zminus_x + 1.79}] [ring mm0 -1] [ring mc0 1]
set zminus_end_x [expr {$zminus_x + ($zminus_last - 1) * $zminus_pitch}]
stack [expr {$zminus_end_x + 1.2}] [gate nn1 -1]
hwire m3 [gate nn1 -1] [expr {$zminus_end_x + 1.2}] [expr {$mim_x - 40.0}]
stack [expr {$zminus_end_x + 0.8}] [gate mm1 1] 3
hwire m4 [gate mm1 1] [expr {$zminus_end_x + 0.8}] [expr {$mim_x - 38.0}]
for {set k 0} {$k < 5} {incr k} {
    hwire m3 $zminus_nmos_track($k) $spine(vbcn) [expr {$zminus_end_x + 2.62}]
    hwire m3 $zminus_pmos_track($k) $spine(vbcp) [expr {$zminus_end_x + 1.87}]
}

# cascode gate switches, four beside each array; direction 1 puts the PMOS row below
# An inverter (j, i) drives the gates of np and nl from the code line, which drives ph and pn.
proc codeswitch {tag switch_x base_y direction code cgn vbcn cgp vbcp} {
    set vdd_y [expr {$direction > 0 ? $base_y : $base_y + 5.8}]
    set pmos_bar [expr {$direction > 0 ? "viagb" : "viagt"}]
    set nmos_bar [expr {$direction > 0 ? "viagt" : "viagb"}]
    foreach {name model w l x} {j pfet_01v8 1 1 1.215 np pfet_01v8_lvt 1 0.35 3.82 ph pfet_01v8 1 0.15 5.5} {
        mos $tag$name $model $w $l 1 [expr {$switch_x + $x}] [expr {$vdd_y + $direction * 1.33}] $pmos_bar 100
    }
    foreach {name model w l x} {i nfet_01v8 0.5 1 1.215 nl nfet_01v8 1 0.15 3.72 pn nfet_01v8_lvt 1 0.15 5.3} {
        mos $tag$name $model $w $l 1 [expr {$switch_x + $x}] [expr {$vdd_y + $direction * (5.8 - $w / 2.0 - 0.785)}] $nmos_bar 100
    }
    set inverter_pmos_y [expr {$vdd_y + $direction * 2.6}]
    set code_y [expr {$vdd_y + $direction * 2.95}]
    set inverter_nmos_y [expr {$vdd_y + $direction * 3.3}]
    strap ${tag}j 0 [expr {-$direction}]
    strap ${tag}ph 0 [expr {-$direction}]
    strap ${tag}i 0 $direction
    strap ${tag}nl 0 $direction
    drop ${tag}j 1 $inverter_pmos_y rail
    drop ${tag}i 1 $inverter_nmos_y rail
    hwire m1 $inverter_pmos_y [col ${tag}j 1] [expr {$switch_x + 3.875}] 0.23
    hwire m1 $inverter_nmos_y [col ${tag}j 1] [expr {$switch_x + 3.875}] 0.23
    vwire m1 [expr {$switch_x + 1.215}] [gate ${tag}j $direction] [gate ${tag}i [expr {-$direction}]] 0.23
    vwire m1 [expr {$switch_x + 3.77}] [gate ${tag}np $direction] [gate ${tag}nl [expr {-$direction}]] 0.21
    vwire m1 [expr {$switch_x + 5.4}] [gate ${tag}ph $direction] [gate ${tag}pn [expr {-$direction}]] 0.16
    hwire m1 $code_y [expr {$switch_x + 4.75}] [expr {$switch_x + 5.4}] 0.23
    stack [expr {$switch_x + 1.215}] $code_y
    stack [expr {$switch_x + 4.75}] $code_y
    hwire m3 $code_y [expr {$switch_x + 1.215}] [expr {$switch_x + 4.75}]
    drop ${tag}np 0 $vbcn
    drop ${tag}np 1 $cgn
    drop ${tag}pn 0 $vbcp
    drop ${tag}pn 1 $cgp
    foreach {first second} {np nl ph pn} {
        set first_x [col $tag$first 1]
        set second_x [col $tag$second 1]
        via1 $first_x [lindex $::device($tag$first) 1]
        vwire m2 $first_x [lindex $::device($tag$first) 1] $code_y
        hwire m2 $code_y $first_x $second_x 0.26
        vwire m2 $second_x $code_y [lindex $::device($tag$second) 1]
        via1 $second_x [lindex $::device($tag$second) 1]
    }
    return $code_y
}
set zplus_switch_y [expr {$zplus_row(nmos_cascode) - 0.97}]
set zminus_switch_y [expr {$zminus_row(pmos_cascode) - 0.59}]
for {set k 0} {$k < 4} {incr k} {
    set switch_x [expr {3.8 + 6.79 * $k}]
    set zplus_code_y($k) [codeswitch sp$k $switch_x $zplus_switch_y 1 cp$k \
        $zplus_nmos_track([expr {$k + 2}]) $zplus_nmos_track(1) $zplus_pmos_track([expr {$k + 2}]) $zplus_pmos_track(1)]
    set zminus_code_y($k) [codeswitch sn$k $switch_x $zminus_switch_y -1 cn$k \
        $zminus_nmos_track([expr {$k + 1}]) $zminus_nmos_track(0) $zminus_pmos_track([expr {$k + 1}]) $zminus_pmos_track(0)]
}
set switch_end_x [expr {3.8 + 6.79 * 3 + 6.29}]
foreach y [list $zplus_switch_y [expr {$zminus_switch_y + 5.8}]] { hwire m1 $y $spine(vdd) $switch_end_x 0.23 }
foreach y [list [expr {$zplus_switch_y + 5.8}] $zminus_switch_y] { hwire m1 $y $spine(vss) $switch_end_x 0.23 }
rect nwell 3.5 [expr {$zplus_switch_y - 0.265}] [expr {$switch_end_x + 0.265}] [expr {$zplus_switch_y + 2.925}]
rect nwell 3.5 [expr {$zminus_switch_y + 2.875}] [expr {$switch_end_x + 0.265}] [expr {$zminus_switch_y + 6.065}]

# DDA tails, Z- mirror NMOS and its power-down switch
foreach name {ta1 ta2 tb1 tb2} k {0 1 2 3} {
    mos $name nfet_01v8 6 2 4 [expr {$dda_x + 5.15 + 10.3 * $k}] $tail_y viagt 100
    foreach c {0 2 4} { strap $name $c 1 }
}
foreach name {ta1 ta2 tb1 tb2} track {0 1 2 3} { foreach c {1 3} { drop $name $c $resistor_track($track) } }
gateline ta1 tb2 -1
foreach name {no1 no2 nd no3 no4} k {0 1 2 3 4} {
    mos $name nfet_01v8 4 1 1 [expr {48.215 + 2.43 * $k}] [expr {$tail_y + 1.0}] viagt 100
    strap $name 0 1
    drop $name 1 [expr {$name eq "nd" ? $resistor_track(0) : $resistor_track(1)}]
}
gateline no1 no4 -1
diode nd 1 -1
mos nnp nfet_01v8 1 0.15 1 60.5 [expr {$tail_y + 3.785 - 1.285}] viagt 100
strap nnp 0 1
drop nnp 1 $resistor_track(0)
stub nnp -1 -0.25 $resistor_track(2)
hwire m1 [ring ta1 1] $spine(vss) [expr {$zplus_x + $zplus_last * $zplus_pitch + 2.2}] 0.23
rect m1 $spine(vss) [expr {[ring ta1 1] - 0.115}] [expr {$zplus_x + $zplus_last * $zplus_pitch + 2.2}] [expr {[ring pn0 -1] + 0.115}]

# DDA input pairs, common centroid; each input's drain, gate and source tracks
set pairs {D a1 a2 a2 a1 b1 b2 b2 b1 D}
array set inputs {a1 {1 4 0} a2 {0 5 1} b1 {0 6 2} b2 {1 7 3}}
foreach name $pairs j [lsearch -all $pairs *] {
    mos i$j nfet_01v8_lvt 4 0.5 1 [expr {$dda_x + 11.065 + 1.93 * $j}] $input_y viagt 100
    if {$name eq "D"} { dummy i$j 1; continue }
    lassign $inputs($name) drain gate_track source
    drop i$j 0 $resistor_track($source)
    drop i$j 1 $strip_track($drain)
    stub i$j -1 -0.08 $strip_track($gate_track)
}
hwire m1 [ring i0 1] $spine(vss) [expr {$dda_x + 41.7}] 0.23

# degeneration resistors, laid flat between the input row and the tails
foreach name {ra rb} centre_x [list [expr {$dda_x + 9.855}] [expr {$dda_x + 31.345}]] {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name w 1 l 16.2 wmax 1 viagl 100 viagr 100
    select cell $name
    rotate 90
    select clear
    place $name $centre_x $resistor_y
}
foreach terminal_x {4.755 23.35 25.4 44.445} track {0 1 2 3} {
    via1 $terminal_x $resistor_y
    vwire m2 $terminal_x $resistor_y $resistor_track($track)
    via2 $terminal_x $resistor_track($track)
}
rect m1 [expr {$dda_x - 0.3}] [expr {[ring i0 1] - 0.115}] [expr {$dda_x + 41.3}] [expr {$resistor_y - 1.065 + 0.115}]
hwire m1 [expr {$resistor_y + 1.065}] [expr {$dda_x - 0.3}] [expr {$dda_x + 41.3}] 0.23

# DDA mirror load, cascodes abutted outside, pa and po on metal3 at mirror_y
# The row is placed so that every riser of cb, drain or gate, falls between the drain
# drops of the input pairs above it.
set mirror_y [expr {$load_y + 2.0}]
foreach {name model l nf dx} {ca pfet_01v8 0.5 6 3.595 la pfet_01v8_lvt 1 4 9.685 \
        lb pfet_01v8_lvt 1 4 15.985 cb pfet_01v8 0.5 6 22.075} {
    mos $name $model 6 $l $nf [expr {$dda_x + $dx}] [expr {$load_y + 3.83}] viagb 100
}
foreach name {la lb} {
    foreach c {0 2 4} { strap $name $c -1 }
    foreach c {1 3} { drop $name $c $mirror_y }
}
foreach name {ca cb} track {0 1} side {-1 1} {
    foreach c {0 2 4 6} { drop $name $c $mirror_y }
    foreach c {1 3 5} { drop $name $c $strip_track($track) }
    gateline $name $name 1
    stub $name 1 [expr {$side * 2.03}] $strip_track(2)
}
hwire m3 $mirror_y [col ca 0] [col la 3]
hwire m3 $mirror_y [col lb 1] [col cb 6]
gateline la lb 1
stack [expr {[lindex $::device(la) 0] + 0.65}] $strip_track(0)

# power-down switches, Z- mirror PMOS, hold switch and pseudo-resistor
foreach name {pda pdg mmp} x {35.0 37.1 59.9} track {0 1 0} {
    mos $name pfet_01v8 1 0.15 1 $x [expr {$load_y + 1.33}] viagb 100
    strap $name 0 -1
    drop $name 1 $strip_track($track)
    stub $name 1 -0.25 $strip_track(2)
}
foreach name {mo1 mo2 md mo3 mo4} k {0 1 2 3 4} {
    mos $name pfet_01v8_lvt 4 1 2 [expr {41.86 + 3.72 * $k}] [expr {$load_y + 2.83}] viagb 100
    strap $name 0 -1
    strap $name 2 -1
    drop $name 1 [expr {$name eq "md" ? $strip_track(0) : $strip_track(3)}]
}
gateline mo1 mo4 1
diode md 1 1
mos hold pfet_01v8_lvt 2 0.35 1 62.2 [expr {$load_y + 1.83}] viagb 100
mos pseudo pfet_01v8_lvt 0.42 10 1 70.0 [expr {$load_y + 1.04}] viagb 100
drop hold 0 $strip_track(6)
drop pseudo 0 $strip_track(6)
stub hold 1 0.15 $strip_track(4)
stub pseudo 1 0 $strip_track(5)
foreach name {hold pseudo} { stack [col $name 1] [lindex $::device($name) 1] 3 0 }
rect m4 [expr {[col hold 1] - 0.2}] 0.84 [expr {[col hold 1] + 0.2}] 2.03
hwire m4 1.04 [col hold 1] [expr {$mim_x - 30.0}]
vwire m4 [expr {$mim_x - 30.0}] 0.84 10.0 0.4
hwire m1 $load_y $spine(vdd) 76.0 0.23
rect nwell [expr {$dda_x - 0.4}] -0.3 76.0 7.95

# bottom strip tracks
hwire m3 $strip_track(0) [col ca 1] [col pda 1]
hwire m3 $strip_track(0) [col md 1] $md_riser_x
hwire m3 $strip_track(1) [col i1 1] [expr {$mim_x - 40.0}]
hwire m3 $strip_track(2) $spine(vbcp) [expr {[lindex $::device(cb) 0] + 2.03}]
hwire m3 $strip_track(2) [expr {[col pda 0] - 0.03}] [expr {[col mmp 0] - 0.03}]
hwire m3 $strip_track(3) [col mo1 1] [col mo4 1]
foreach k {4 5 6 7} { hwire m3 $strip_track($k) 4.2 [expr {$dda_x + 11.065 + 1.93 * 8 + 0.4}] }
hwire m3 $strip_track(4) 61.4 62.85
hwire m3 $strip_track(5) 69.3 70.5
hwire m3 $strip_track(6) [col hold 0] [col pseudo 0]
hwire m3 $resistor_track(0) 4.755 [col i4 0]
hwire m3 $resistor_track(0) [col nd 1] $nd_riser_x
hwire m3 $resistor_track(1) [col ta2 1] 23.35
hwire m3 $resistor_track(1) 46.5 [col no4 1]
hwire m3 $resistor_track(2) 24.32 [col tb1 3]
hwire m3 $resistor_track(2) 59.0 [expr {60.25 + 0.5}]
hwire m3 $resistor_track(3) [col i6 0] 44.445
vwire m2 46.5 $strip_track(3) $resistor_track(1) 0.4
via2 46.5 $strip_track(3)
via2 46.5 $resistor_track(1)
vwire m2 $nd_riser_x $resistor_track(0) $nd_line_y 0.4
via2 $nd_riser_x $resistor_track(0)
vwire m2 $md_riser_x $strip_track(0) $md_line_y 0.4
via2 $md_riser_x $strip_track(0)

# left spine
foreach {net x} [array get spine] { vwire m2 $x -0.3 [expr {[ring nn0 1] + 0.3}] 0.5 }
foreach y [list $load_y $zplus_switch_y [expr {$zminus_switch_y + 5.8}] [expr {([ring qm0 1] + [ring mm0 -1]) / 2.0}]] { rail $spine(vdd) $y }
foreach y [list [ring i0 1] [ring ta1 1] [expr {$zplus_switch_y + 5.8}] $zminus_switch_y [ring nn0 1]] { rail $spine(vss) $y }
foreach y [list $zplus_nmos_track(1) $zminus_nmos_track(0)] { via2 $spine(vbcn) $y }
foreach y [list $zplus_pmos_track(1) $zminus_pmos_track(0) $strip_track(2)] { via2 $spine(vbcp) $y }

# class-AB coupling capacitor, top plate gq on metal4 and bottom plate gn on metal3
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc w 80 l 80 wmax 80 lmax 80
place cc $mim_x $mim_y

# ports, in the order of the subcircuit
set k 0
foreach {name layer x y} [list \
    y1 m3 4.4 $strip_track(4)  y2 m3 4.4 $strip_track(5)  x m3 [lindex $x_columns 0] $x_node_y  xs m3 4.4 $strip_track(6) \
    gn m3 [expr {$mim_x - 41.5}] $strip_track(1)  zp m2 $zplus_output_x $zplus_nmos_output_y  zn m2 46.5 12.0  vcm m3 4.4 $strip_track(7) \
    cp0 m3 6.3 $zplus_code_y(0)  cp1 m3 13.09 $zplus_code_y(1)  cp2 m3 19.88 $zplus_code_y(2)  cp3 m3 26.67 $zplus_code_y(3) \
    cn0 m3 6.3 $zminus_code_y(0)  cn1 m3 13.09 $zminus_code_y(1)  cn2 m3 19.88 $zminus_code_y(2)  cn3 m3 26.67 $zminus_code_y(3) \
    vbtail m1 [expr {$dda_x + 1.715}] [gate ta1 -1]  gp m3 63.0 $strip_track(6)  vbq m3 69.6 $strip_track(5) \
    vbcn m2 $spine(vbcn) 1.0  vbcp m2 $spine(vbcp) 1.0  holdb m3 61.7 $strip_track(4)  pd m3 59.4 $resistor_track(2)  pdb m3 40.0 $strip_track(2) \
    vdd m2 $spine(vdd) 1.0  vss m2 $spine(vss) 1.0] {
    pin $name $layer $x $y [incr k]
}

finish_cell dvcc
}
