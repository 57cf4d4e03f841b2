nippy_tune_hp supply current at code 15 and in power-down

.param code = 15
.include $ROOT/cells/nippy_tune_hp.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* input at vcm through the 100 ohm source, output load
Vin src 0 dc {vcm_level}
Rsrc src in 100
Cload out 0 2p

* active to 60 us, then power-down
Vpd pd_drive 0 pwl(0 0 60u 0 60.002u {vdd})

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune_hp

.control
set num_threads=1
save i(vidd) i(vibias)
tran 100n 110u 0 100n

* vdd pin plus ibias pin
let isupply = i(vidd) + i(vibias)
meas tran iactive avg isupply from=40u to=60u
meas tran ipowerdown avg isupply from=90u to=110u
let idd_code15_ua = iactive*1e6
let idd_pd_ua = ipowerdown*1e6
print idd_code15_ua idd_pd_ua
.endc

.end
