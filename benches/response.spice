nippy_tune magnitude response at codes 1 to 15

.param code = 0
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* input through the 100 ohm source, output load
Vin src 0 dc {vcm_level} ac 1
Rsrc src in 100
Cload out 0 2p

Vpd pd_drive 0 dc 0

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
save v(out) v(src)
set wr_singlescale
set wr_vecnames

foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac dec 50 1k 30meg

  * f0 as the ac bench takes it, 3 dB below the gain at 1 kHz
  let gain_db = db(v(out)/v(src))
  let relative = gain_db - gain_db[0]
  meas ac f3db when relative=-3
  let f0_code{$code}_khz = f3db/1e3
  print f0_code{$code}_khz

  * stopband, ten times f0 below the gain at 1 kHz
  let tenfold = 10*f3db
  meas ac stop_db find relative at=tenfold
  let stopband_code{$code}_db = stop_db
  print stopband_code{$code}_db

  * magnitude for doc/plots/response_plot.py
  wrdata response_code{$code}.txt gain_db
  destroy
end
.endc

.end
