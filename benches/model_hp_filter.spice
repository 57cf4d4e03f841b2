nippy_tune_hp at code 15 for the model: cutoff and Q on transistors

.param code = 15
.include $ROOT/cells/nippy_tune_hp.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* input through the 100 ohm source, output load
Vin src 0 dc {vcm_level} ac 1
Rsrc src in 100
Cload out 0 2p

Vpd pd_drive 0 dc 0

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune_hp

.control
set num_threads=1
save v(out) v(src)
optran 1 1 1 0 10u 0

* f0 as the ac bench reads it, against the gain at N x 500 kHz (7.5 MHz at code 15)
* Q is the gain where the phase passes +90 degrees, against the same passband gain.
ac dec 50 1k 30meg
let gain = db(v(out)/v(src))
meas ac passband find gain at=7.5e6
let gain = gain - passband
meas ac f3db when gain=-3 rise=1
let phase = 180/pi*cph(v(out)/v(src))
if phase[0] < 0
  let phase = phase + 360
end
meas ac f90 when phase=90 fall=1
meas ac gain90 find gain at=f90
let filter_f0_khz = f3db/1e3
let filter_q = 10^(gain90/20)
let filter_peaking_db = vecmax(gain)
let filter_passband_db = passband
print filter_f0_khz filter_q filter_peaking_db filter_passband_db
.endc

.end
