nippy_tune_hp wake from power-down, input 200 mV above vcm

.param code = 1
.include $ROOT/cells/nippy_tune_hp.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* input held at 1.2 V through the 100 ohm source, output load
Vin src 0 dc {vcm_level + 0.2}
Rsrc src in 100
Cload out 0 2p

* parked until pd falls at 20 us
* dc 0 is the active state that the operating point below solves for
Vpd pd_drive 0 dc 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune_hp

.control
set num_threads=1
save v(out)

* The settled value is the active operating point. Against the run's own last point, a
* ladder that had run to a rail would read as settled.
op
let out_op = v(out)
set out_op_value = $&out_op
* a 100 ns step reads the settled error of a 50 ns one within 2% at ss_cold_rclow and ff_hot
tran 100n 320u 0 100n
let settled = $out_op_value
let error = abs(v(out) - settled)
meas tran error_max max error from=60u to=320u
let settle_mv = error_max*1e3

* for the datasheet: settled output, and the time from pd falling to within 2 mV for good
let outside = time*(error gt 2m)
let out_settled_v = settled
let out_end_v = v(out)[length(v(out)) - 1]
let settle_time_us = (vecmax(outside) - 20u)*1e6
print settle_mv out_settled_v out_end_v settle_time_us
.endc

.end
