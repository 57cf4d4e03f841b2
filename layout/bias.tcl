# bias: cascode bias tree with its power-down, hold and park switches, under its three MIMs

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# gate bar carried sideways past the ring, then to a channel track, for a device whose
# source and drain both leave on the channel side
proc gateout {inst side direction y2} {
    set x [lindex $::device($inst) 0]
    set y [gate $inst $side]
    set out_x [expr {$x + $direction * ([halfwidth $inst] + 0.5)}]
    hwire m1 $y $x $out_x 0.23
    via1 $out_x $y 1
    vwire m2 $out_x $y $y2
    via1 $out_x $y2 1
    return $out_x
}
# a row of single-finger devices: name, model, w, l and the space before each ring
# (0 abuts, 1 leaves 1 um, 2 leaves 1.4 um for a gate carried out on that side);
# direction 1 stands the row on a rail at rail_y, -1 hangs it from one
proc row {devices start_x rail_y direction ring_vias} {
    set edge $start_x
    foreach {name model w l space} $devices {
        set half [expr {($l + 0.29) / 2.0 + 0.57}]
        set x [expr {$edge + [lindex {0 1.0 1.4} $space] + $half}]
        set ring [expr {[string index $model 0] eq "n" ? 0.785 : 0.83}]
        mos $name $model $w $l 1 $x [expr {$rail_y + $direction * ($w / 2.0 + $ring)}] $ring_vias 100
        set edge [expr {$x + $half}]
    }
    return $edge
}
# m2 from a gate bar to a channel track
proc gatestub {inst side dx y2} {
    set x [expr {[lindex $::device($inst) 0] + $dx}]
    set y [gate $inst $side]
    via1 $x $y 1
    vwire m2 $x $y $y2
    via1 $x $y2 1
    return $x
}

# a point on a net's channel track, which is drawn at the end over every point it collected
proc reach {net x} {
    lappend ::track_x($net) $x
    return $::track($net)
}
proc column {inst k net} { drop $inst $k [reach $net [col $inst $k]] via1 }

run_script bias {

start_cell bias

# floorplan: pins along the bottom, the NMOS row on the vss rail, the m1 channel above it,
# then the resistor pair on the left and the PMOS row hanging from the vdd rail on the right
set pin_y 0.21
set pin_x0 3.0
set pin_pitch 2.0
set nmos_rail_y 1.0
set nmos_x 31.0
set pmos_rail_y 35.0
set pmos_x 98.0
set resistor_x 48.5
set resistor_y 23.0
set track_y0 11.2
set track_pitch 0.6

# channel tracks, bottom to top; the nets fed from above (landings, resistor heads) sit at the top
set nets {ibias out c2 vcm vbtail pdb pd vbq gp holdb vbcn vbcp local_a local_b hd vdd}
foreach net $nets k [lsearch -all $nets *] { set track($net) [expr {$track_y0 + $track_pitch * $k}] }
foreach net {rd hc rn} { set track($net) $track(local_a) }
foreach net {gs hs rp} { set track($net) $track(local_b) }

# MIMs: capm edges, the landing column between XCBP and XCH and the one right of XCBN.
# XCBP and XCBN are mirrored, which puts XCBP's bottom plate strip on the cell's left edge
# and lets XCBN's strip share the gap with XCH's, both on vss. A landing centre sits
# 1.64 um from capm, so that its m3 keeps the 1.34 um of capm.11 with some margin.
set capm 50.0
set capm_bottom 1.8
set capm_left(XCBP) 1.66
set capm_left(XCH) 54.94
set capm_left(XCBN) 106.84
set landing_clearance 1.64
set landing_x [expr {$capm_left(XCBP) + $capm + $landing_clearance}]
set edge_landing_x [expr {$capm_left(XCBN) + $capm + $landing_clearance}]
set plate_via_x [expr {($capm_left(XCH) + $capm + $capm_left(XCBN)) / 2.0}]
set vbcp_plate_x 0.7

# NMOS row on the vss rail, gates to the channel above
row {
    XMI nfet_01v8 1 1 0  XMO1 nfet_01v8 1 0.15 0  XMO4 nfet_01v8 1 0.15 0
    XMS nfet_01v8 4 0.15 1
    DN1 nfet_01v8 7.8 2 2  XMR nfet_01v8 7.8 2 0  XMGN nfet_01v8 7.8 2 0  XMKN nfet_01v8 7.8 2 0  DN2 nfet_01v8 7.8 2 0
    XMRC nfet_01v8_lvt 2.67 0.5 1  XMGNC nfet_01v8_lvt 2.67 0.5 0
    XMHS nfet_01v8 0.42 2.1 2  XMHC nfet_01v8_lvt 0.42 0.8 1  XMHN nfet_01v8 1 0.15 1
    XMH3 nfet_01v8 0.5 1 2  XMQS nfet_01v8 0.42 10 1  XMCN nfet_01v8 2 0.5 1
} $nmos_x $nmos_rail_y 1 viagb

# PMOS row hung from the vdd rail, gates to the channel below
set pmos_end [row {
    XMJ pfet_01v8 2 1 0
    XMO2 pfet_01v8 1 0.15 1  XMO5 pfet_01v8 1 0.15 0  XMHP pfet_01v8 1 0.15 0
    XMQ1 pfet_01v8_lvt 4 0.35 2  XMQ2 pfet_01v8_lvt 4 0.35 1
    XMGP pfet_01v8_lvt 12 2.5 1  XMCP pfet_01v8_lvt 12 2.5 0
    XMQD pfet_01v8_lvt 4 4 1  XMKP pfet_01v8 6 0.5 1  XMH4 pfet_01v8 1 1 1
} $pmos_x $pmos_rail_y -1 viagt]
rect nwell [expr {$pmos_x - 0.4}] [expr {$pmos_rail_y - 14.1}] [expr {$pmos_end + 0.4}] [expr {$pmos_rail_y + 0.45}]

# sources on the rails, dummies
foreach name {XMI XMO1 XMO4 XMR XMGN XMKN XMHS XMH3 XMQS} { strap $name 0 -1 }
foreach name {XMJ XMO2 XMO5 XMHP XMGP XMCP XMH4} { strap $name 0 1 }
dummy DN1 -1
dummy DN2 -1

# NMOS terminals
gateline XMI XMO4 1
gateline XMR XMKN 1
gateline XMRC XMGNC 1
foreach {name k net} {XMI 1 pdb  XMO1 1 vbtail  XMO4 1 vbcn  XMS 0 ibias  XMS 1 vbtail
        XMR 1 rd  XMGN 1 gs  XMKN 1 vbcp  XMRC 0 rd  XMRC 1 vbtail  XMGNC 0 gs  XMGNC 1 gp
        XMHS 1 hs  XMHC 0 hs  XMHC 1 hc  XMHN 0 hc  XMHN 1 hd  XMH3 1 holdb  XMQS 1 vbq
        XMCN 0 rn  XMCN 1 vbcn} {
    column $name $k $net
}
diode XMCN 1 1
foreach {name dx net} {XMO1 -0.25 pd  XMGN -0.5 vbtail  XMHS -0.5 vbtail  XMHC 0 vcm  XMH3 -0.2 hd  XMQS -1.0 vbtail} {
    lappend track_x($net) [gatestub $name 1 $dx $track($net)]
}
foreach {name net} {XMS pdb  XMGNC vcm  XMHN pdb} { lappend track_x($net) [gateout $name 1 1 $track($net)] }

# PMOS terminals
gateline XMO2 XMHP -1
gateline XMQ1 XMQ2 -1
gateline XMGP XMCP -1
foreach {name k net} {XMJ 1 pdb  XMO2 1 gp  XMO5 1 vbcp  XMHP 1 hd  XMQ1 0 vcm  XMQ1 1 out  XMQ2 0 vcm  XMQ2 1 c2
        XMGP 1 gp  XMCP 1 vbcn  XMQD 0 gp  XMQD 1 vbq  XMKP 0 rp  XMKP 1 vbcp  XMH4 1 holdb} {
    column $name $k $net
}
foreach name {XMGP XMQD XMKP} { diode $name 1 -1 }
foreach {name dx net} {XMJ -0.2 pd  XMO5 -0.25 pdb  XMH4 -0.2 hd} {
    lappend track_x($net) [gatestub $name -1 $dx $track($net)]
}
lappend track_x(pdb) [gateout XMQ1 -1 -1 $track(pdb)]

# rails
hwire m1 $nmos_rail_y 1.5 [expr {$plate_via_x + 0.2}] 0.23
set vdd_link_x [expr {$pmos_x - 0.7}]
hwire m1 $pmos_rail_y $vdd_link_x $pmos_end 0.23
rail $vdd_link_x $pmos_rail_y
vwire m2 $vdd_link_x [reach vdd $vdd_link_x] $pmos_rail_y
via1 $vdd_link_x $track(vdd) 1

# resistor pair, laid flat: heads 46 um either side of the centre, bodies 0.74 um above
# and below it, ring rows at 1.805; the upper body is XRN (vss to rn), the lower XRP (vdd to rp)
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 XR w 1 l 90 wmax 1 nx 2 viagl 100 viagr 100
select cell XR
rotate 90
select clear
place XR $resistor_x $resistor_y
set head_left [expr {$resistor_x - 46.0}]
set head_right [expr {$resistor_x + 46.0}]
set upper_y [expr {$resistor_y + 0.74}]
set lower_y [expr {$resistor_y - 0.74}]
set ring_low_y [expr {$resistor_y - 1.805}]
rect m1 [expr {$head_left - 0.45}] $upper_y [expr {$head_left + 0.45}] [expr {$resistor_y + 1.805}]
foreach {x y net} [list [expr {$head_left + 0.2}] $lower_y vdd [expr {$head_right - 0.5}] $upper_y rn \
        [expr {$head_right + 0.5}] $lower_y rp] {
    via1 $x $y 1
    vwire m2 $x $y [reach $net $x]
    via1 $x $track($net) 1
}
rail 1.5 $ring_low_y
vwire m2 1.5 $nmos_rail_y $ring_low_y
rail 1.5 $nmos_rail_y

# MIMs; the generator's capm sits 0.73 um off its cell's centre, away from the strip
foreach {name mirror} {XCBP 1 XCH 0 XCBN 1} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $capm l $capm wmax $capm lmax $capm
    set centre_x [expr {$capm_left($name) + $capm / 2.0 + ($mirror ? -0.73 : 0.73)}]
    if {$mirror} {
        select cell $name
        sideways
        select clear
    }
    place $name $centre_x [expr {$capm_bottom + $capm / 2.0}]
}

# top plates: an m4 tab out to a landing 1.34 um clear of every capm, then down on m2.
# The hd drop steps 1 um right so that it clears the vdd landing below it.
set vdd_landing_y 27.0
set hd_landing_y 29.0
rect m4 [expr {$capm_left(XCBP) + $capm - 0.4}] [expr {$vdd_landing_y - 0.2}] [expr {$landing_x + 0.2}] [expr {$vdd_landing_y + 0.2}]
rect m4 [expr {$landing_x - 0.2}] [expr {$hd_landing_y - 0.2}] [expr {$capm_left(XCH) + 0.6}] [expr {$hd_landing_y + 0.2}]
rect m4 [expr {$capm_left(XCBN) + $capm - 0.6}] [expr {$vdd_landing_y - 0.2}] [expr {$edge_landing_x + 0.2}] [expr {$vdd_landing_y + 0.2}]
foreach {x y} [list $landing_x $vdd_landing_y $landing_x $hd_landing_y $edge_landing_x $vdd_landing_y] { via2 $x $y; via3 $x $y }
vwire m2 $landing_x [reach vdd $landing_x] $vdd_landing_y
via1 $landing_x $track(vdd) 1
set hd_drop_x [expr {$landing_x + 1.0}]
hwire m2 $hd_landing_y $landing_x $hd_drop_x 0.26
vwire m2 $hd_drop_x [reach hd $hd_drop_x] $hd_landing_y
via1 $hd_drop_x $track(hd) 1
vwire m2 $edge_landing_x [reach vbcn $edge_landing_x] $vdd_landing_y
via1 $edge_landing_x $track(vbcn) 1

# bottom plates: vbcp at the left strip, vss in the strips between XCH and XCBN
stack $vbcp_plate_x [reach vbcp $vbcp_plate_x]
rail $plate_via_x $nmos_rail_y
vwire m2 $plate_via_x $nmos_rail_y 3.2
foreach y {2.0 2.6 3.2} { via2 $plate_via_x $y }

# ports, in the order of the subcircuit, on m3 pads at the bottom edge; the via2 sits off
# the label, which would otherwise move onto the via
set pin_order {vbcn vbcp vbtail pdb vbq gp pd holdb vdd vss ibias vcm out c2}
set ports {ibias pd vcm out c2 vbtail gp vbq vbcn vbcp holdb pdb vdd vss}
foreach net $pin_order k [lsearch -all $pin_order *] {
    set x [expr {$pin_x0 + $pin_pitch * $k}]
    set riser_x [expr {$x + 0.2}]
    pad m3 $x $pin_y [expr {$net in {vdd vss} ? 1.0 : 0.8}] 0.42
    via2 $riser_x $pin_y
    if {$net eq "vss"} {
        vwire m2 $riser_x $pin_y $nmos_rail_y
        rail $riser_x $nmos_rail_y
    } else {
        vwire m2 $riser_x $pin_y [reach $net $riser_x]
        via1 $riser_x $track($net) 1
    }
    pin $net m3 $x $pin_y [expr {[lsearch $ports $net] + 1}]
}

# channel tracks
foreach {net xs} [array get track_x] {
    set xs [lsort -real $xs]
    hwire m1 $track($net) [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] 0.26
}

finish_cell bias
}
