nippy_tune integrated output noise at code 15

.param code = 15
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1
* KLU gives wrong .noise results, so this bench keeps the Sparse solver
.option sparse

* input at vcm through the 100 ohm source, output load
Vin src 0 dc {vcm_level} ac 1
Rsrc src in 100
Cload out 0 2p

Vpd pd_drive 0 dc 0

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1

* small-signal .noise estimate, integrated over the sweep
noise v(out) vin dec 20 100 1.5meg
setplot noise2
let vout_uvrms = onoise_total*1e6
print vout_uvrms
.endc

.end
