DDA differential transfer, one pair driven, the other balanced
.option num_threads=1
.include $ROOT/cells/dda.spice

Vdd vdd 0 {vdd}
Vcm vcm 0 1.0
Vy1 y1 0 1.0
Vpdb pdb 0 {vdd}

* tail bias from the bench's 10 uA into the bias cell's reference device size
Iref vdd vbtail 10u
XMR vbtail vbtail 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror cascode gate from the bias cell's vbcp leg
XMKN vbcp vbtail 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMKP vbcp vbcp rp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRP vdd rp 0 sky130_fd_pr__res_high_po w=1 l=90

* output held where the X driver keeps gn, current read in the source
Vout out 0 0.85
XD y1 vcm vcm vcm out vbtail vbcp pdb vdd 0 dda

.control
save i(vout)
dc vy1 0.5 1.5 2m
let iout = -i(vout)
let gm = deriv(iout)
meas dc gm0 find gm at=1.0
let half = gm0/2
meas dc vlow when gm=half rise=1
meas dc vhigh when gm=half fall=1
let gm0_us = gm0*1e6
let range_low_mv = (vlow - 1.0)*1e3
let range_high_mv = (vhigh - 1.0)*1e3
print gm0_us range_low_mv range_high_mv
.endc
.end
