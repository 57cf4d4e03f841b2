nippy_tune supply rejection, vdd to out at codes 1 and 15

.param code = 1
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* input at vcm through the 100 ohm source, output load
Vin src 0 dc {vcm_level} ac 0
Rsrc src in 100
Cload out 0 2p

Vpd pd_drive 0 dc 0

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
save v(out)

* Left alone, ngspice falls back to a short transient when the operating point fails,
* and the AC would run about an unsettled bias. Without that step the run stops instead.
optran 1 1 1 0 10u 0

* 1 V of ripple on vdd, which also reaches ibias and the high code pins
alter vdd acmag = 1

foreach code 1 15
  alter vcode dc = $code
  ac dec 50 1k 30meg

  * The source is 1 V, so out is the gain. An exact zero means the ripple never
  * reached out, and its log would be read as a figure, so that run is stopped.
  let magnitude = abs(v(out))
  if vecmin(magnitude) = 0
    echo "Error: no ripple reaches out at code $code"
    quit 1
  end
  let gain = db(magnitude)
  meas ac psrr_code{$code}_1k_db find gain at=1k
  meas ac psrr_code{$code}_10k_db find gain at=10k
  meas ac psrr_code{$code}_100k_db find gain at=100k
  meas ac psrr_code{$code}_1meg_db find gain at=1meg
  let psrr_code{$code}_worst_db = vecmax(gain)
  print psrr_code{$code}_worst_db
  destroy
end
.endc

.end
