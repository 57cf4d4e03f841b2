nippy_tune_hp feed-through in power-down, src to out at codes 1 and 15

.param code = 1
.include $ROOT/cells/nippy_tune_hp.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* input through the 100 ohm source, output load
Vin src 0 dc {vcm_level} ac 1
Rsrc src in 100
Cload out 0 2p

* powered down for the whole run
Vpd pd_drive 0 dc {vdd}

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune_hp

.control
set num_threads=1
save v(out) v(src)

* A failed operating point would otherwise fall back to a short transient and the AC would
* run about whatever it left. Without that step the run stops instead.
optran 1 1 1 0 10u 0

foreach code 1 15
  alterparam code = $code
  reset
  ac dec 50 10k 10meg

  * Cs couples in to out, against the park switch and the R0 banks to vcm
  let gain = db(v(out)/v(src))
  meas ac feedthrough_code{$code}_100k_db find gain at=100k
  meas ac feedthrough_code{$code}_500k_db find gain at=500k
  meas ac feedthrough_code{$code}_2meg_db find gain at=2meg
  destroy
end
.endc

.end
