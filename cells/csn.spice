* current summing network, switched at the cascode gates so the X loop sees one load
.subckt csn gn gq zp zn cp0 cp1 cp2 cp3 cn0 cn1 cn2 cn3 vbcn vbcp pd pdb vdd vss

* Z+ units, 1 2 4 8
XP0 zp gn gq cgn0 cgp0 vdd vss zp_unit
XP1 zp gn gq cgn1 cgp1 vdd vss zp_unit
XP2 zp gn gq cgn1 cgp1 vdd vss zp_unit
XP3 zp gn gq cgn2 cgp2 vdd vss zp_unit
XP4 zp gn gq cgn2 cgp2 vdd vss zp_unit
XP5 zp gn gq cgn2 cgp2 vdd vss zp_unit
XP6 zp gn gq cgn2 cgp2 vdd vss zp_unit
XP7 zp gn gq cgn3 cgp3 vdd vss zp_unit
XP8 zp gn gq cgn3 cgp3 vdd vss zp_unit
XP9 zp gn gq cgn3 cgp3 vdd vss zp_unit
XP10 zp gn gq cgn3 cgp3 vdd vss zp_unit
XP11 zp gn gq cgn3 cgp3 vdd vss zp_unit
XP12 zp gn gq cgn3 cgp3 vdd vss zp_unit
XP13 zp gn gq cgn3 cgp3 vdd vss zp_unit
XP14 zp gn gq cgn3 cgp3 vdd vss zp_unit

* Z- units, 1 2 4 8, at a quarter of the unit current
XN0 md nd gn gq cmn0 cmp0 vdd vss zn_unit
XN1 md nd gn gq cmn1 cmp1 vdd vss zn_unit
XN2 md nd gn gq cmn1 cmp1 vdd vss zn_unit
XN3 md nd gn gq cmn2 cmp2 vdd vss zn_unit
XN4 md nd gn gq cmn2 cmp2 vdd vss zn_unit
XN5 md nd gn gq cmn2 cmp2 vdd vss zn_unit
XN6 md nd gn gq cmn2 cmp2 vdd vss zn_unit
XN7 md nd gn gq cmn3 cmp3 vdd vss zn_unit
XN8 md nd gn gq cmn3 cmp3 vdd vss zn_unit
XN9 md nd gn gq cmn3 cmp3 vdd vss zn_unit
XN10 md nd gn gq cmn3 cmp3 vdd vss zn_unit
XN11 md nd gn gq cmn3 cmp3 vdd vss zn_unit
XN12 md nd gn gq cmn3 cmp3 vdd vss zn_unit
XN13 md nd gn gq cmn3 cmp3 vdd vss zn_unit
XN14 md nd gn gq cmn3 cmp3 vdd vss zn_unit

* Z- mirrors, x4
* The NMOS copies are turned around into zn by md, the PMOS copies by nd.
* lvt 8/1 and nfet 4/1: each output device carries one quarter-unit of a bit
XMMD md md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMMO1 zn md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMMO2 zn md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMMO3 zn md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMMO4 zn md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO1 zn nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO2 zn nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO3 zn nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO4 zn nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down, minimum size
XMMP md pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP nd pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate switches, one set a bit and bank
XSP0 cgn0 cgp0 cp0 vbcn vbcp vdd vss cascode_switch
XSP1 cgn1 cgp1 cp1 vbcn vbcp vdd vss cascode_switch
XSP2 cgn2 cgp2 cp2 vbcn vbcp vdd vss cascode_switch
XSP3 cgn3 cgp3 cp3 vbcn vbcp vdd vss cascode_switch
XSN0 cmn0 cmp0 cn0 vbcn vbcp vdd vss cascode_switch
XSN1 cmn1 cmp1 cn1 vbcn vbcp vdd vss cascode_switch
XSN2 cmn2 cmp2 cn2 vbcn vbcp vdd vss cascode_switch
XSN3 cmn3 cmp3 cn3 vbcn vbcp vdd vss cascode_switch

.ends csn

* one Z+ unit: copies of one output-pair unit, cascoded
* The PMOS cascode is a standard device, because an off lvt cascode leaks into zp at fast
* and hot.
.subckt zp_unit zp gn gq cgn cgp vdd vss
* the output pair's unit sizes, so every copy matches it
XMN nc gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNC zp cgn nc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP pc gq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC zp cgp pc vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends zp_unit

* one Z- unit: quarter copies, into the x4 mirrors
* Z- acts only through the 100 ohm source, so a few percent of gain error costs little.
.subckt zn_unit md nd gn gq cgn cgp vdd vss
* W/L a quarter of the unit's, at about half its area; cascodes at a quarter width
XMN nc gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC md cgn nc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP pc gq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPC nd cgp pc vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends zn_unit

* cascode gate drive of one bit: on, cgn = vbcn and cgp = vbcp; off, cgn = vss and cgp = vdd
.subckt cascode_switch cgn cgp code vbcn vbcp vdd vss
* inverter at L = 1 for leakage in power-down, fast and hot
XMI codeb code vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMJ codeb code vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass and pull devices, near minimum, since they carry no DC current
XMNP cgn codeb vbcn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL cgn codeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN cgp code vbcp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPH cgp code vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cascode_switch
