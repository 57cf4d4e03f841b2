nippy_tune slow tail of the wake, code 4, input 200 mV below vcm, 3 ms

.param code = 4
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* input held 200 mV below vcm through the 100 ohm source, output load
Vin src 0 dc {vcm_level - 0.2}
Rsrc src in 100
Cload out 0 2p

* parked until pd falls at 20 us; dc 0 is the active state of the operating point
Vpd pd_drive 0 dc 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
save v(out)
optran 1 1 1 0 10u 0

* settled value, the active operating point as in the wake bench
op
let out_op = v(out)
set out_op_value = $&out_op
tran 0.2u 3m 0 0.2u

* error against the operating point, from 40 us after pd falls to the end
let settled = $out_op_value
let error_mv = (v(out) - settled)*1e3
meas tran error_60us_mv find error_mv at=60u
meas tran error_120us_mv find error_mv at=120u
meas tran error_300us_mv find error_mv at=300u
meas tran error_1ms_mv find error_mv at=1m
meas tran error_3ms_mv find error_mv at=2.99m
.endc

.end
