* current summing network: binary-weighted copies of the X driver to Z+ and Z-
* Units are switched at their cascode gates, so every copy gate stays on gn and
* gp at every code and the X loop sees one load.
.subckt csn gn gp zp zn cp0 cp1 cp2 cp3 cn0 cn1 cn2 cn3 vbcn vbcp vbz pdb vdd vss

* Z+ units, 1 2 4 8
XP0 zp gn gp cgn0 cgp0 vdd vss zp_unit
XP1 zp gn gp cgn1 cgp1 vdd vss zp_unit
XP2 zp gn gp cgn1 cgp1 vdd vss zp_unit
XP3 zp gn gp cgn2 cgp2 vdd vss zp_unit
XP4 zp gn gp cgn2 cgp2 vdd vss zp_unit
XP5 zp gn gp cgn2 cgp2 vdd vss zp_unit
XP6 zp gn gp cgn2 cgp2 vdd vss zp_unit
XP7 zp gn gp cgn3 cgp3 vdd vss zp_unit
XP8 zp gn gp cgn3 cgp3 vdd vss zp_unit
XP9 zp gn gp cgn3 cgp3 vdd vss zp_unit
XP10 zp gn gp cgn3 cgp3 vdd vss zp_unit
XP11 zp gn gp cgn3 cgp3 vdd vss zp_unit
XP12 zp gn gp cgn3 cgp3 vdd vss zp_unit
XP13 zp gn gp cgn3 cgp3 vdd vss zp_unit
XP14 zp gn gp cgn3 cgp3 vdd vss zp_unit

* Z- units, 1 2 4 8
XN0 zn md gn vbz cgm0 vss zn_unit
XN1 zn md gn vbz cgm1 vss zn_unit
XN2 zn md gn vbz cgm1 vss zn_unit
XN3 zn md gn vbz cgm2 vss zn_unit
XN4 zn md gn vbz cgm2 vss zn_unit
XN5 zn md gn vbz cgm2 vss zn_unit
XN6 zn md gn vbz cgm2 vss zn_unit
XN7 zn md gn vbz cgm3 vss zn_unit
XN8 zn md gn vbz cgm3 vss zn_unit
XN9 zn md gn vbz cgm3 vss zn_unit
XN10 zn md gn vbz cgm3 vss zn_unit
XN11 zn md gn vbz cgm3 vss zn_unit
XN12 zn md gn vbz cgm3 vss zn_unit
XN13 zn md gn vbz cgm3 vss zn_unit
XN14 zn md gn vbz cgm3 vss zn_unit

* inverting mirror for Z-, sized for 150 uA at code 15
XMMD md md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMMO zn md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMMP md pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate switches, one set a bit
XSP0 cgn0 cgp0 cp0 vbcn vbcp vdd vss cascode_switch
XSP1 cgn1 cgp1 cp1 vbcn vbcp vdd vss cascode_switch
XSP2 cgn2 cgp2 cp2 vbcn vbcp vdd vss cascode_switch
XSP3 cgn3 cgp3 cp3 vbcn vbcp vdd vss cascode_switch
XSN0 cgm0 cn0 vbcn vdd vss ncascode_switch
XSN1 cgm1 cn1 vbcn vdd vss ncascode_switch
XSN2 cgm2 cn2 vbcn vdd vss ncascode_switch
XSN3 cgm3 cn3 vbcn vdd vss ncascode_switch

* wire estimates
Cwzp zp vss 40f
Cwzn zn vss 40f
Cwgn gn vss 40f
Cwgp gp vss 40f
Cwmd md vss 20f
.ends csn

* one Z+ unit: PMOS fixed copy and NMOS signal copy, both cascoded
* the NMOS copy equals Mn (3/3, 0.8% a unit); the PMOS copy carries only the fixed 10 uA
.subckt zp_unit zp gn gp cgn cgp vdd vss
XMN nc gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNC zp cgn nc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP pc gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC zp cgp pc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends zp_unit

* one Z- unit: NMOS signal copy into the inverting mirror, NMOS fixed sink on Z-
* Z- acts only through the 100 ohm source, so the copies keep Mn's W/L at a quarter of its
* area and gate load; they run 4 to 18% low (narrow width, and the mirror at slow and cold)
.subckt zn_unit zn md gn vbz cgm vss
XMN nc gn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMNC md cgm nc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK kc vbz vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMKC zn cgm kc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends zn_unit

* cascode gate drive of one bit: on, cgn = vbcn and cgp = vbcp; off, cgn = vss and cgp = vdd
.subckt cascode_switch cgn cgp code vbcn vbcp vdd vss
* inverter at L = 1 for leakage in power-down, fast and hot
XMI codeb code vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMJ codeb code vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP cgn codeb vbcn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL cgn codeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN cgp code vbcp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPH cgp code vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cascode_switch

* cascode gate drive of one bit of the Z- bank, NMOS side only
.subckt ncascode_switch cgn code vbcn vdd vss
* inverter at L = 1 for leakage in power-down, fast and hot
XMI codeb code vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMJ codeb code vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP cgn codeb vbcn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL cgn codeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ncascode_switch
