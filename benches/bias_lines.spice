bias lines of the cascode tree over the supply range, and their start-up from pd falling

.param code = 1
.include $ROOT/benches/fixture.spice
.option num_threads=1

* active for the operating points, then power-down until 10 us for the start-up run
Vpd pd_drive 0 dc 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)

xb ibias pd vcm out c2 vbtail gp vbq vbcn vbcp holdb pdb vdd_dut 0 bias

* parked nodes, free while active
Rout out vcm 1meg
Rc2 c2 vcm 1meg

* DDA tails, four a conveyor, under input devices with their gates at vcm
* each as drawn: four 6/2 fingers under two 4/0.5 fingers
.subckt tail_load sa vbtail vcm vdd
XMT1 sd vbtail 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT2 sd vbtail 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT3 sd vbtail 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT4 sd vbtail 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Vsense sa sd 0
XMA1 vdd vcm sa 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 vdd vcm sa 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tail_load
XT1 sa vbtail vcm vdd tail_load
XT2 sa2 vbtail vcm vdd tail_load
XT3 sa3 vbtail vcm vdd tail_load
XT4 sa4 vbtail vcm vdd tail_load
XT5 sa5 vbtail vcm vdd tail_load
XT6 sa6 vbtail vcm vdd tail_load
XT7 sa7 vbtail vcm vdd tail_load
XT8 sa8 vbtail vcm vdd tail_load

* gp into each conveyor's quasi-floating gate, with a cascoded PMOS unit into x at vcm
.subckt gate_load gp vbq holdb vbcp vcm vdd
XMR gq vbq gp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH gq holdb gp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cgq gq vdd 4p
XMP pc gq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC zd vbcp pc vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Vsense zd vcm 0
.ends gate_load
XG1 gp vbq holdb vbcp vcm vdd gate_load
XG2 gp vbq holdb vbcp vcm vdd gate_load

* cascode gates of the units and the DDA loads
Cbcn vbcn 0 1p
Cbcp vbcp vdd 1p
Chold holdb 0 50f

.control
set num_threads=1
save all @m.xb.xmgp.msky130_fd_pr__pfet_01v8_lvt[id]

* lines and currents at each supply
op
let corner_vdd = v(vdd)
set corner_supply = $&corner_vdd
foreach tag 162 171 180 189 198
  let supply = $tag/100
  alter vdd dc = $&supply
  op
  let vbtail_$tag = v(vbtail)
  let gp_$tag = v(gp)
  let vbq_$tag = v(vbq)
  let vbcn_$tag = v(vbcn)
  let vbcp_$tag = v(vbcp)
  let ref_drain_$tag = v(xb.rd)
  let tail_drain_$tag = v(sa)
  let ibias_ua_$tag = i(vibias)*1e6
  let tail_ua_$tag = i(v.xt1.vsense)*1e6
  let gp_leg_ua_$tag = @m.xb.xmgp.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
  let p_copy_ua_$tag = i(v.xg1.vsense)*1e6
  print vbtail_$tag gp_$tag vbq_$tag vbcn_$tag vbcp_$tag ref_drain_$tag tail_drain_$tag
  print ibias_ua_$tag tail_ua_$tag gp_leg_ua_$tag p_copy_ua_$tag
end

* start-up at the corner's own supply
* Each line counts as settled once it stays within 1 mV of its operating point.
alter vdd dc = $corner_supply
op
let vbtail_op = v(vbtail)
let gp_op = v(gp)
let vbcn_op = v(vbcn)
let vbcp_op = v(vbcp)
set vbtail_value = $&vbtail_op
set gp_value = $&gp_op
set vbcn_value = $&vbcn_op
set vbcp_value = $&vbcp_op
tran 20n 60u 0 20n
let vbtail_final = $vbtail_value
let gp_final = $gp_value
let vbcn_final = $vbcn_value
let vbcp_final = $vbcp_value
let vbtail_late = time*(abs(v(vbtail) - vbtail_final) gt 1m)
let gp_late = time*(abs(v(gp) - gp_final) gt 1m)
let vbcn_late = time*(abs(v(vbcn) - vbcn_final) gt 1m)
let vbcp_late = time*(abs(v(vbcp) - vbcp_final) gt 1m)
let vbtail_settle_us = (vecmax(vbtail_late) - 10u)*1e6
let gp_settle_us = (vecmax(gp_late) - 10u)*1e6
let vbcn_settle_us = (vecmax(vbcn_late) - 10u)*1e6
let vbcp_settle_us = (vecmax(vbcp_late) - 10u)*1e6
meas tran hold_release when v(holdb)=0.8 rise=1
let hold_release_us = (hold_release - 10u)*1e6
meas tran tail_end avg i(v.xt1.vsense) from=55u to=60u
let tail_end_ua = tail_end*1e6
print vbtail_settle_us gp_settle_us vbcn_settle_us vbcp_settle_us hold_release_us tail_end_ua
.endc

.end
