nippy_tune code 0 with pd low, then the valid sequence: pd high, code 1, pd low

.include $ROOT/cells/nippy_tune.spice
.option num_threads=1

* supplies and references
Vdd vdd 0 {vdd}
Vidd vdd vdd_dut 0
Vcm vcm 0 1.0

* input held at 1.2 V through the 100 ohm source, output load
Vin src 0 dc 1.2
Rsrc src in 100
Cload out 0 2p

* bias mirror, 10 uA into ibias
Iref ref 0 10u
XMref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout mirror ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vibias mirror ibias 0

* code 0 and pd low to 100 us, pd high at 100 us, code 1 at 110 us, pd low at 120 us
Vpd pd_drive 0 pwl(0 0 100u 0 100.002u {vdd} 120u {vdd} 120.002u 0)
Rpd pd_drive pd 1k
Vcode0 code0_drive 0 pwl(0 0 110u 0 110.002u {vdd})
Rcode0 code0_drive code0 1k
Vcode1 code1_drive 0 dc 0
Rcode1 code1_drive code1 1k
Vcode2 code2_drive 0 dc 0
Rcode2 code2_drive code2 1k
Vcode3 code3_drive 0 dc 0
Rcode3 code3_drive code3 1k

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
save v(out) v(xdut.c2) i(vidd)
tran 50n 420u 0 50n

* code 0 with pd low: where out and c2 drift, and what the macro draws
meas tran out_code0_v find v(out) at=99u
meas tran c2_code0_v find v(xdut.c2) at=99u
meas tran idd_code0 avg i(vidd) from=80u to=99u
let idd_code0_ua = idd_code0*1e6

* after the valid sequence, settled as the wake bench measures it
let settled = v(out)[length(v(out)) - 1]
let error = abs(v(out) - settled)
meas tran error_max max error from=160u to=420u
let settle_mv = error_max*1e3
print out_code0_v c2_code0_v idd_code0_ua settle_mv
.endc

.end
