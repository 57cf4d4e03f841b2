# dvcc: one differential voltage current conveyor, drawn from the kit's device generators

if {[catch {

# drawing helpers, all in um
proc grid {v} { expr {round($v * 200) / 200.0} }
proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}
proc pad {layer x y w h} { rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}] }
proc hwire {layer y x1 x2 {w 0.4}} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 {w 0.26}} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }

# A via1 on a device column takes a tall metal1 pad, on a gate bar or a rail a wide one.
proc via1 {x y {wide 0}} {
    if {$wide} { pad m1 $x $y 0.32 0.26 } else { pad m1 $x $y 0.26 0.32 }
    pad m2 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
}
proc via2 {x y} { pad m2 $x $y 0.32 0.40; pad m3 $x $y 0.40 0.40; pad via2 $x $y 0.28 0.28 }
proc via3 {x y} { pad m3 $x $y 0.50 0.50; pad m4 $x $y 0.40 0.40; pad via3 $x $y 0.32 0.32 }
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

# devices: generate, centre on (x, y) and keep the shape for the terminal procs
proc place {inst x y} {
    select cell $inst
    set b [box values]
    move to [grid [expr {$x - ([lindex $b 2] - [lindex $b 0]) / 2.0}]] \
        [grid [expr {$y - ([lindex $b 3] - [lindex $b 1]) / 2.0}]]
    select clear
}
proc mos {inst model w l nf x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $inst w $w l $l nf $nf {*}$args
    place $inst $x $y
    set ::dev($inst) [list $x $y $w $l $nf [string index $model 0]]
    # a short gate's contact bar alone is under the metal1 minimum area
    if {$l < 0.5} { foreach side {-1 1} { pad m1 $x [gate $inst $side] 0.5 0.23 } }
}
proc col {inst k} {
    lassign $::dev($inst) x y w l nf
    expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}
}
proc gate {inst side} {
    lassign $::dev($inst) x y w l nf type
    expr {$y + $side * ($w / 2.0 + ($type eq "n" ? 0.275 : 0.32))}
}
proc ring {inst side} {
    lassign $::dev($inst) x y w l nf type
    expr {$y + $side * ($w / 2.0 + ($type eq "n" ? 0.785 : 0.83))}
}
proc halfwidth {inst} {
    lassign $::dev($inst) x y w l nf
    expr {$nf * ($l + 0.29) / 2.0 + 0.57}
}
proc gateends {inst} {
    lassign $::dev($inst) x y w l nf
    set reach [expr {max($l / 2.0 - 0.02, 0.145)}]
    list [expr {[col $inst 0] + 0.145 - $reach + $l / 2.0}] [expr {[col $inst $nf] - 0.145 + $reach - $l / 2.0}]
}

# terminals: column k to height y2 on metal2, a gate bar up or down to a track, a source to its ring
proc drop {inst k y2 {end via2}} {
    set x [col $inst $k]
    set y [lindex $::dev($inst) 1]
    via1 $x $y
    vwire m2 $x $y $y2
    if {$end ne ""} { $end $x $y2 }
}
# dx moves the stub off the column line that passes the same gate bar
proc stub {inst side dx y2} {
    set x [expr {[lindex $::dev($inst) 0] + $dx}]
    set y [gate $inst $side]
    via1 $x $y 1
    vwire m2 $x $y $y2
    via2 $x $y2
}
proc strap {inst k side} { drop $inst $k [ring $inst $side] rail }

# A dummy is covered with metal1 out to the ring side that carries metal, so that
# gate, source, drain and body all sit on that rail.
proc dummy {inst side} {
    lassign $::dev($inst) x y
    set hx [expr {[halfwidth $inst] - 0.3}]
    set far [expr {[ring $inst [expr {-$side}]] + $side * 0.3}]
    rect m1 [expr {$x - $hx}] $far [expr {$x + $hx}] [ring $inst $side]
}
# metal1 line over the gate bars of a row
proc gateline {first last side} {
    set y [gate $first $side]
    hwire m1 $y [lindex [gateends $first] 0] [lindex [gateends $last] 1] 0.23
}
# diode: bridge a drain column to the gate bar on its side
proc diode {inst k side} {
    set x [col $inst $k]
    lassign $::dev($inst) cx cy w
    vwire m1 $x [expr {$cy + $side * $w / 2.0 - $side * 0.1}] [gate $inst $side] 0.23
}

file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag dvcc.gds]
load dvcc
units microns
box values 0 0 0 0

# floorplan
array set spine {vss 0.4 vdd 1.2 vbcn 2.0 vbcp 2.8}
set xd 4.0
set x0 34.0
set x1 [expr {$x0 + 0.5}]
set pitch 4.43
set pitch1 5.43

# bottom strip rows and tracks
set yl 0.0
set yi 15.5
set yr 19.9
set yt 25.3
for {set k 0} {$k < 8} {incr k} { set r($k) [expr {7.15 + 0.8 * $k}] }
for {set k 0} {$k < 4} {incr k} { set s($k) [expr {$yr - 1.2 + 0.8 * $k}] }

# Z+ array rows and tracks
set ynm 32.17
set ync [expr {$ynm + 8.4}]
set ypc [expr {$ync + 8.0}]
set ypm [expr {$ypc + 11.46}]
for {set k 0} {$k < 6} {incr k} {
    set a($k) [expr {$ynm + 2.575 + 0.8 * $k}]
    set b($k) [expr {$ypm - 5.52 + 0.8 * $k}]
}
set zpn [expr {$ync + 2.3}]
set xbar [expr {$ync + 3.1}]
set zpp [expr {$ync + 3.9}]

# Z- array rows and tracks, upside down
set ypm1 [expr {$ypm + 9.96}]
set ypc1 [expr {$ypm1 + 7.4}]
set ync1 [expr {$ypc1 + 5.0}]
set ynm1 [expr {$ync1 + 6.0}]
for {set k 0} {$k < 5} {incr k} {
    set b1($k) [expr {$ypm1 + 2.62 + 0.8 * $k}]
    set a1($k) [expr {$ync1 + 1.2 + 0.8 * $k}]
}
set ndt [expr {$ypc1 + 2.2}]
set mdt [expr {$ypc1 + 3.0}]
set xnd [expr {$x1 + 91.3}]
set xmd [expr {$xnd + 1.0}]
set mimx [expr {$xmd + 42.4}]
set mimy 47.5

# Z+ array: bit of each column, O for the X driver's own pair, D for a dummy.
# The PMOS rows sit 0.25 um right of the NMOS rows so that both cascode drains of a
# column line up, which keeps X one straight metal3 line with nothing above it.
# Z+ itself runs on metal2 under that line.
set order {D 3 2 3 1 3 2 3 O 0 O 3 2 3 1 3 2 3 D}
foreach bit $order j [lsearch -all $order *] {
    set xn [expr {$x0 + $j * $pitch}]
    set xp [expr {$xn + 0.25}]
    mos pn$j nfet_01v8 3 3 1 $xn $ynm viagb 100
    mos pc$j nfet_01v8 2 0.5 1 [expr {$xn + 2.04}] $ync viagt 100
    mos qc$j pfet_01v8 6 0.5 1 [expr {$xp + 1.79}] $ypc viagb 100
    mos qm$j pfet_01v8_lvt 12 2.5 1 $xp $ypm viagt 100
    if {$bit eq "D"} {
        dummy pn$j -1; dummy pc$j 1; dummy qc$j -1; dummy qm$j 1
        continue
    }
    if {$bit eq "O"} { set tn $a(1); set tp $b(1) } else { set tn $a([expr {$bit + 2}]); set tp $b([expr {$bit + 2}]) }
    strap pn$j 0 -1
    drop pn$j 1 $ync via1
    stub pc$j -1 0.08 $tn
    strap qm$j 0 1
    drop qm$j 1 $ypc via1
    stub qc$j 1 0.08 $tp
    if {$bit eq "O"} {
        stack [col pc$j 1] $ync 2 0
        stack [col qc$j 1] $ypc 2 0
        vwire m3 [col pc$j 1] $ync $ypc 0.4
        lappend xcols [col pc$j 1]
        lappend ncols [col pn$j 1]
        lappend pcols [col qm$j 1]
    } else {
        drop pc$j 1 $zpn ""
        drop qc$j 1 $zpp ""
    }
}
set last [expr {[llength $order] - 1}]

# X node, and the shared drains of the X driver's pair
hwire m3 $xbar {*}$xcols
foreach xn $ncols { via2 $xn $a(0) }
foreach xp $pcols { via2 $xp $b(0) }
hwire m3 $a(0) {*}$ncols
hwire m3 $b(0) {*}$pcols

# Z+ rails, gate lines, outputs
gateline pn1 pn[expr {$last - 1}] 1
gateline qm1 qm[expr {$last - 1}] -1
hwire m1 [ring pc0 1] [expr {$x0 + 1.0}] [expr {$x0 + $last * $pitch + 3.0}] 0.23
hwire m1 [ring qc0 -1] [expr {$x0 + 1.25}] [expr {$x0 + $last * $pitch + 3.25}] 0.23
hwire m1 [ring qm0 1] $spine(vdd) [expr {$x0 + $last * $pitch + 2.2}] 0.23
set xz [expr {$x0 + $last * $pitch + 3.5}]
hwire m2 $zpn [col pc1 1] $xz
hwire m2 $zpp [col qc1 1] $xz
vwire m2 $xz $zpn $zpp 0.4
ringtie [expr {$x0 + 2.04}] [ring pn0 -1] [ring pc0 1]
ringtie [expr {$x0 + 2.04}] [ring qc0 -1] [ring qm0 1]
set xg [expr {$x0 + ($last - 1) * $pitch}]
stack [expr {$xg + 1.0}] [gate pn1 1]
hwire m3 [gate pn1 1] [expr {$xg + 1.0}] [expr {$mimx - 40.0}]
stack [expr {$xg + 1.05}] [gate qm1 -1] 3
hwire m4 [gate qm1 -1] [expr {$xg + 1.05}] [expr {$mimx - 38.0}]
for {set k 1} {$k < 6} {incr k} {
    hwire m3 $a($k) $spine(vbcn) [expr {$xg + 2.12}]
    hwire m3 $b($k) $spine(vbcp) [expr {$xg + 2.12}]
}
rect nwell [expr {$x0 - 2.0}] [expr {$ypc - 4.095}] [expr {$x1 + 16 * $pitch1 + 2.25}] [expr {$ypc1 + 1.845}]

# Z- array
set order1 {D 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 D}
foreach bit $order1 j [lsearch -all $order1 *] {
    set xn [expr {$x1 + $j * $pitch1}]
    mos nn$j nfet_01v8 1 4 1 $xn $ynm1 viagt 100
    mos nc$j nfet_01v8 0.5 0.5 1 [expr {$xn + 2.54}] $ync1 viagb 100
    mos mc$j pfet_01v8 1.5 0.5 1 [expr {$xn + 1.79}] $ypc1 viagt 100
    mos mm$j pfet_01v8_lvt 3 2.5 1 $xn $ypm1 viagb 100
    if {$bit eq "D"} {
        dummy nn$j 1; dummy nc$j -1; dummy mc$j 1; dummy mm$j -1
        continue
    }
    strap nn$j 0 1
    drop nn$j 1 $ync1 via1
    stub nc$j 1 0.08 $a1([expr {$bit + 1}])
    strap mm$j 0 -1
    drop mm$j 1 $ypc1 via1
    stub mc$j -1 0.08 $b1([expr {$bit + 1}])
    drop nc$j 1 $mdt ""
    drop mc$j 1 $ndt ""
}
set last1 [expr {[llength $order1] - 1}]
gateline nn1 nn[expr {$last1 - 1}] -1
gateline mm1 mm[expr {$last1 - 1}] 1
hwire m1 [ring nn0 1] $spine(vss) [expr {$x1 + $last1 * $pitch1 + 2.7}] 0.23
hwire m1 [ring nc0 -1] [expr {$x1 + 1.5}] [expr {$x1 + $last1 * $pitch1 + 3.5}] 0.23
hwire m1 [ring mc0 1] [expr {$x1 + 0.75}] [expr {$x1 + $last1 * $pitch1 + 2.75}] 0.23
rect m1 $spine(vdd) [expr {[ring qm0 1] - 0.115}] [expr {$x1 + $last1 * $pitch1 + 2.0}] [expr {[ring mm0 -1] + 0.115}]
hwire m2 $mdt [col nc1 1] $xmd
hwire m2 $ndt [col mc1 1] $xnd
ringtie [expr {$x1 + 2.54}] [ring nc0 -1] [ring nn0 1]
ringtie [expr {$x1 + 1.79}] [ring mm0 -1] [ring mc0 1]
set xg1 [expr {$x1 + ($last1 - 1) * $pitch1}]
stack [expr {$xg1 + 1.2}] [gate nn1 -1]
hwire m3 [gate nn1 -1] [expr {$xg1 + 1.2}] [expr {$mimx - 40.0}]
stack [expr {$xg1 + 0.8}] [gate mm1 1] 3
hwire m4 [gate mm1 1] [expr {$xg1 + 0.8}] [expr {$mimx - 38.0}]
for {set k 0} {$k < 5} {incr k} {
    hwire m3 $a1($k) $spine(vbcn) [expr {$xg1 + 2.62}]
    hwire m3 $b1($k) $spine(vbcp) [expr {$xg1 + 1.87}]
}

# cascode gate switches, four beside each array; s = 1 puts the PMOS row below
proc codeswitch {tag xs y0 s code cgn vbcn cgp vbcp} {
    set yp [expr {$s > 0 ? $y0 : $y0 + 5.8}]
    set pside [expr {$s > 0 ? "viagb" : "viagt"}]
    set nside [expr {$s > 0 ? "viagt" : "viagb"}]
    foreach {name model w l x} {j pfet_01v8 1 1 1.215 np pfet_01v8_lvt 1 0.35 3.82 ph pfet_01v8 1 0.15 5.5} {
        mos $tag$name $model $w $l 1 [expr {$xs + $x}] [expr {$yp + $s * 1.33}] $pside 100
    }
    foreach {name model w l x} {i nfet_01v8 0.5 1 1.215 nl nfet_01v8 1 0.15 3.72 pn nfet_01v8_lvt 1 0.15 5.3} {
        mos $tag$name $model $w $l 1 [expr {$xs + $x}] [expr {$yp + $s * (5.8 - $w / 2.0 - 0.785)}] $nside 100
    }
    set u [expr {$yp + $s * 2.6}]
    set c [expr {$yp + $s * 2.95}]
    set v [expr {$yp + $s * 3.3}]
    strap ${tag}j 0 [expr {-$s}]
    strap ${tag}ph 0 [expr {-$s}]
    strap ${tag}i 0 $s
    strap ${tag}nl 0 $s
    drop ${tag}j 1 $u rail
    drop ${tag}i 1 $v rail
    hwire m1 $u [col ${tag}j 1] [expr {$xs + 3.875}] 0.23
    hwire m1 $v [col ${tag}j 1] [expr {$xs + 3.875}] 0.23
    vwire m1 [expr {$xs + 1.215}] [gate ${tag}j $s] [gate ${tag}i [expr {-$s}]] 0.23
    vwire m1 [expr {$xs + 3.77}] [gate ${tag}np $s] [gate ${tag}nl [expr {-$s}]] 0.21
    vwire m1 [expr {$xs + 5.4}] [gate ${tag}ph $s] [gate ${tag}pn [expr {-$s}]] 0.16
    hwire m1 $c [expr {$xs + 4.75}] [expr {$xs + 5.4}] 0.23
    stack [expr {$xs + 1.215}] $c
    stack [expr {$xs + 4.75}] $c
    hwire m3 $c [expr {$xs + 1.215}] [expr {$xs + 4.75}]
    drop ${tag}np 0 $vbcn
    drop ${tag}np 1 $cgn
    drop ${tag}pn 0 $vbcp
    drop ${tag}pn 1 $cgp
    foreach {lo hi} {np nl ph pn} {
        set xl [col $tag$lo 1]
        set xh [col $tag$hi 1]
        via1 $xl [lindex $::dev($tag$lo) 1]
        vwire m2 $xl [lindex $::dev($tag$lo) 1] $c
        hwire m2 $c $xl $xh 0.26
        vwire m2 $xh $c [lindex $::dev($tag$hi) 1]
        via1 $xh [lindex $::dev($tag$hi) 1]
    }
    return $c
}
set ys [expr {$ync - 0.97}]
set ys1 [expr {$ypc1 - 0.59}]
for {set k 0} {$k < 4} {incr k} {
    set xs [expr {3.8 + 6.79 * $k}]
    set codey($k) [codeswitch sp$k $xs $ys 1 cp$k $a([expr {$k + 2}]) $a(1) $b([expr {$k + 2}]) $b(1)]
    set codey1($k) [codeswitch sn$k $xs $ys1 -1 cn$k $a1([expr {$k + 1}]) $a1(0) $b1([expr {$k + 1}]) $b1(0)]
}
set xse [expr {3.8 + 6.79 * 3 + 6.29}]
foreach y [list $ys [expr {$ys1 + 5.8}]] { hwire m1 $y $spine(vdd) $xse 0.23 }
foreach y [list [expr {$ys + 5.8}] $ys1] { hwire m1 $y $spine(vss) $xse 0.23 }
rect nwell 3.5 [expr {$ys - 0.265}] [expr {$xse + 0.265}] [expr {$ys + 2.925}]
rect nwell 3.5 [expr {$ys1 + 2.875}] [expr {$xse + 0.265}] [expr {$ys1 + 6.065}]

# DDA tails, Z- mirror NMOS and its power-down switch
foreach name {ta1 ta2 tb1 tb2} k {0 1 2 3} {
    mos $name nfet_01v8 6 2 4 [expr {$xd + 5.15 + 10.3 * $k}] $yt viagt 100
    foreach c {0 2 4} { strap $name $c 1 }
}
foreach name {ta1 ta2 tb1 tb2} track {0 1 2 3} { foreach c {1 3} { drop $name $c $s($track) } }
gateline ta1 tb2 -1
foreach name {no1 no2 nd no3 no4} k {0 1 2 3 4} {
    mos $name nfet_01v8 4 1 1 [expr {48.215 + 2.43 * $k}] [expr {$yt + 1.0}] viagt 100
    strap $name 0 1
    drop $name 1 [expr {$name eq "nd" ? $s(0) : $s(1)}]
}
gateline no1 no4 -1
diode nd 1 -1
mos nnp nfet_01v8 1 0.15 1 60.5 [expr {$yt + 3.785 - 1.285}] viagt 100
strap nnp 0 1
drop nnp 1 $s(0)
stub nnp -1 -0.25 $s(2)
hwire m1 [ring ta1 1] $spine(vss) [expr {$x0 + $last * $pitch + 2.2}] 0.23
rect m1 $spine(vss) [expr {[ring ta1 1] - 0.115}] [expr {$x0 + $last * $pitch + 2.2}] [expr {[ring pn0 -1] + 0.115}]

# DDA input pairs, common centroid
set pairs {D a1 a2 a2 a1 b1 b2 b2 b1 D}
array set inputs {a1 {1 4 0} a2 {0 5 1} b1 {0 6 2} b2 {1 7 3}}
foreach name $pairs j [lsearch -all $pairs *] {
    mos i$j nfet_01v8_lvt 4 0.5 1 [expr {$xd + 11.065 + 1.93 * $j}] $yi viagt 100
    if {$name eq "D"} { dummy i$j 1; continue }
    lassign $inputs($name) drain gatetrack source
    drop i$j 0 $s($source)
    drop i$j 1 $r($drain)
    stub i$j -1 -0.08 $r($gatetrack)
}
hwire m1 [ring i0 1] $spine(vss) [expr {$xd + 41.7}] 0.23

# degeneration resistors, laid flat between the input row and the tails
foreach name {ra rb} xc [list [expr {$xd + 9.855}] [expr {$xd + 31.345}]] {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name w 1 l 16.2 wmax 1 viagl 100 viagr 100
    select cell $name
    rotate 90
    select clear
    place $name $xc $yr
}
foreach xterm {4.755 23.35 25.4 44.445} track {0 1 2 3} {
    via1 $xterm $yr
    vwire m2 $xterm $yr $s($track)
    via2 $xterm $s($track)
}
rect m1 [expr {$xd - 0.3}] [expr {[ring i0 1] - 0.115}] [expr {$xd + 41.3}] [expr {$yr - 1.065 + 0.115}]
hwire m1 [expr {$yr + 1.065}] [expr {$xd - 0.3}] [expr {$xd + 41.3}] 0.23

# DDA mirror load, cascodes abutted outside, pa and po on metal3 at ym
# The row is placed so that every riser of cb, drain or gate, falls between the drain
# drops of the input pairs above it.
set ym [expr {$yl + 2.0}]
foreach {name model l nf dx} {ca pfet_01v8 0.5 6 3.595 la pfet_01v8_lvt 1 4 9.685 \
        lb pfet_01v8_lvt 1 4 15.985 cb pfet_01v8 0.5 6 22.075} {
    mos $name $model 6 $l $nf [expr {$xd + $dx}] [expr {$yl + 3.83}] viagb 100
}
foreach name {la lb} {
    foreach c {0 2 4} { strap $name $c -1 }
    foreach c {1 3} { drop $name $c $ym }
}
foreach name {ca cb} track {0 1} side {-1 1} {
    foreach c {0 2 4 6} { drop $name $c $ym }
    foreach c {1 3 5} { drop $name $c $r($track) }
    gateline $name $name 1
    stub $name 1 [expr {$side * 2.03}] $r(2)
}
hwire m3 $ym [col ca 0] [col la 3]
hwire m3 $ym [col lb 1] [col cb 6]
gateline la lb 1
stack [expr {[lindex $::dev(la) 0] + 0.65}] $r(0)

# power-down switches, Z- mirror PMOS, hold switch and pseudo-resistor
foreach name {pda pdg mmp} x {35.0 37.1 59.9} track {0 1 0} {
    mos $name pfet_01v8 1 0.15 1 $x [expr {$yl + 1.33}] viagb 100
    strap $name 0 -1
    drop $name 1 $r($track)
    stub $name 1 -0.25 $r(2)
}
foreach name {mo1 mo2 md mo3 mo4} k {0 1 2 3 4} {
    mos $name pfet_01v8_lvt 4 1 2 [expr {41.86 + 3.72 * $k}] [expr {$yl + 2.83}] viagb 100
    strap $name 0 -1
    strap $name 2 -1
    drop $name 1 [expr {$name eq "md" ? $r(0) : $r(3)}]
}
gateline mo1 mo4 1
diode md 1 1
mos hold pfet_01v8_lvt 2 0.35 1 62.2 [expr {$yl + 1.83}] viagb 100
mos pseudo pfet_01v8_lvt 0.42 10 1 70.0 [expr {$yl + 1.04}] viagb 100
drop hold 0 $r(6)
drop pseudo 0 $r(6)
stub hold 1 0.15 $r(4)
stub pseudo 1 0 $r(5)
foreach name {hold pseudo} { stack [col $name 1] [lindex $::dev($name) 1] 3 0 }
rect m4 [expr {[col hold 1] - 0.2}] 0.84 [expr {[col hold 1] + 0.2}] 2.03
hwire m4 1.04 [col hold 1] [expr {$mimx - 30.0}]
vwire m4 [expr {$mimx - 30.0}] 0.84 10.0 0.4
hwire m1 $yl $spine(vdd) 76.0 0.23
rect nwell [expr {$xd - 0.4}] -0.3 76.0 7.95

# bottom strip tracks
hwire m3 $r(0) [col ca 1] [col pda 1]
hwire m3 $r(0) [col md 1] $xmd
hwire m3 $r(1) [col i1 1] [expr {$mimx - 40.0}]
hwire m3 $r(2) $spine(vbcp) [expr {[lindex $::dev(cb) 0] + 2.03}]
hwire m3 $r(2) [expr {[col pda 0] - 0.03}] [expr {[col mmp 0] - 0.03}]
hwire m3 $r(3) [col mo1 1] [col mo4 1]
foreach k {4 5 6 7} { hwire m3 $r($k) 4.2 [expr {$xd + 11.065 + 1.93 * 8 + 0.4}] }
hwire m3 $r(4) 61.4 62.85
hwire m3 $r(5) 69.3 70.5
hwire m3 $r(6) [col hold 0] [col pseudo 0]
hwire m3 $s(0) 4.755 [col i4 0]
hwire m3 $s(0) [col nd 1] $xnd
hwire m3 $s(1) [col ta2 1] 23.35
hwire m3 $s(1) 46.5 [col no4 1]
hwire m3 $s(2) 24.32 [col tb1 3]
hwire m3 $s(2) 59.0 [expr {60.25 + 0.5}]
hwire m3 $s(3) [col i6 0] 44.445
vwire m2 46.5 $r(3) $s(1) 0.4
via2 46.5 $r(3)
via2 46.5 $s(1)
vwire m2 $xnd $s(0) $ndt 0.4
via2 $xnd $s(0)
vwire m2 $xmd $r(0) $mdt 0.4
via2 $xmd $r(0)

# left spine
foreach {net x} [array get spine] { vwire m2 $x -0.3 [expr {[ring nn0 1] + 0.3}] 0.5 }
foreach y [list $yl $ys [expr {$ys1 + 5.8}] [expr {([ring qm0 1] + [ring mm0 -1]) / 2.0}]] { rail $spine(vdd) $y }
foreach y [list [ring i0 1] [ring ta1 1] [expr {$ys + 5.8}] $ys1 [ring nn0 1]] { rail $spine(vss) $y }
foreach y [list $a(1) $a1(0)] { via2 $spine(vbcn) $y }
foreach y [list $b(1) $b1(0) $r(2)] { via2 $spine(vbcp) $y }

# class-AB coupling capacitor, top plate gq on metal4 and bottom plate gn on metal3
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc w 80 l 80 wmax 80 lmax 80
place cc $mimx $mimy

# ports, in the order of the subcircuit
set k 0
foreach {name layer x y} [list \
    y1 m3 4.4 $r(4)  y2 m3 4.4 $r(5)  x m3 [lindex $xcols 0] $xbar  xs m3 4.4 $r(6) \
    gn m3 [expr {$mimx - 41.5}] $r(1)  zp m2 $xz $zpn  zn m2 46.5 12.0  vcm m3 4.4 $r(7) \
    cp0 m3 6.3 $codey(0)  cp1 m3 13.09 $codey(1)  cp2 m3 19.88 $codey(2)  cp3 m3 26.67 $codey(3) \
    cn0 m3 6.3 $codey1(0)  cn1 m3 13.09 $codey1(1)  cn2 m3 19.88 $codey1(2)  cn3 m3 26.67 $codey1(3) \
    vbtail m1 [expr {$xd + 1.715}] [gate ta1 -1]  gp m3 63.0 $r(6)  vbq m3 69.6 $r(5) \
    vbcn m2 $spine(vbcn) 1.0  vbcp m2 $spine(vbcp) 1.0  holdb m3 61.7 $r(4)  pd m3 59.4 $s(2)  pdb m3 40.0 $r(2) \
    vdd m2 $spine(vdd) 1.0  vss m2 $spine(vss) 1.0] {
    pin $name $layer $x $y [incr k]
}

select top cell
writeall force dvcc {*}[cellname list children dvcc]
gds write dvcc

} message]} {
    puts stderr "dvcc.tcl: $::errorInfo"
    exit 1
}
exit 0
