nippy_tune at code 15 for the model: cutoff, Q and output noise on transistors

.param code = 15
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1
* KLU gives wrong .noise results, so this bench keeps the Sparse solver
.option sparse

* input through the 100 ohm source, output load
Vin src 0 dc {vcm_level} ac 1
Rsrc src in 100
Cload out 0 2p

Vpd pd_drive 0 dc 0

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
optran 1 1 1 0 10u 0

* noise first, since a save list would leave its vectors out
noise v(out) vin dec 20 100 1.5meg
setplot noise2
let filter_noise_uvrms = onoise_total*1e6
print filter_noise_uvrms

save v(out) v(src)

* f0 as the ac bench reads it, Q as the gain where the phase passes -90 degrees
ac dec 200 1k 30meg
let gain = db(v(out)/v(src))
let gain = gain - gain[0]
let phase = 180/pi*cph(v(out)/v(src))
meas ac f3db when gain=-3
meas ac f90 when phase=-90
meas ac gain90 find gain at=f90
let filter_f0_khz = f3db/1e3
let filter_q = 10^(gain90/20)
print filter_f0_khz filter_q
.endc

.end
