nippy_tune code 0 with pd low, then the valid sequence: pd high, code 1, pd low

.param code = 0
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* input held 200 mV above vcm through the 100 ohm source, output load
Vin src 0 dc {vcm_level + 0.2}
Rsrc src in 100
Cload out 0 2p

* pd high at 100 us and low again at 120 us; code 1 is set at 110 us below
Vpd pd_drive 0 pwl(0 0 100u 0 100.002u {vdd} 120u {vdd} 120.002u 0)

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
save v(out) v(xdut.c2) i(vidd)

* settled value at code 1, the active operating point as in the wake bench
alter vcode dc = 1
op
let out_op = v(out)
set out_op_value = $&out_op
alter vcode dc = 0

* code 1 is set at 110 us, while pd is high
stop when time = 110u
tran 50n 420u 0 50n
alter vcode dc = 1
resume

* code 0 with pd low: where out and c2 drift, and what the macro draws
meas tran out_code0_v find v(out) at=99u
meas tran c2_code0_v find v(xdut.c2) at=99u
meas tran idd_code0 avg i(vidd) from=80u to=99u
let idd_code0_ua = idd_code0*1e6

* after the valid sequence
let settled = $out_op_value
let error = abs(v(out) - settled)
meas tran error_max max error from=160u to=420u
let settle_mv = error_max*1e3
print out_code0_v c2_code0_v idd_code0_ua settle_mv
.endc

.end
