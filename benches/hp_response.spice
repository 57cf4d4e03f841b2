nippy_tune_hp magnitude response at codes 1 to 15

.param code = 1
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
set wr_singlescale
set wr_vecnames

foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac dec 50 1k 30meg

  * f0 as the ac bench takes it, 3 dB below the gain at N x 500 kHz
  let gain_db = db(v(out)/v(src))
  meas ac passband find gain_db at={$code*500e3}
  let relative = gain_db - passband
  meas ac f3db when relative=-3 rise=1
  let f0_code{$code}_khz = f3db/1e3
  print f0_code{$code}_khz

  * stopband, a tenth of f0 below the passband gain
  let tenth = f3db/10
  meas ac stop_db find relative at=tenth
  let stopband_code{$code}_db = stop_db
  print stopband_code{$code}_db

  * magnitude for doc/plots/hp_response_plot.py
  wrdata response_code{$code}.txt gain_db
  destroy
end
.endc

.end
