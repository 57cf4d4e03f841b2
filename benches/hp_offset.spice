nippy_tune_hp output offset at codes 1 to 15, input at vcm

.param code = 0
.include $ROOT/cells/nippy_tune_hp.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* input at vcm through the 100 ohm source, output load
Vin src 0 dc {vcm_level}
Rsrc src in 100
Cload out 0 2p

Vpd pd_drive 0 dc 0

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune_hp

.control
set num_threads=1
save v(out) v(vcm)

* We take the operating point, because after a code step the pseudo-resistors take
* milliseconds to settle in a transient. Its fallback to a short transient is switched
* off, so an operating point that fails stops the run instead of passing unsettled.
optran 1 1 1 0 10u 0

let offset = vector(16)
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  let offset[$code] = (v(out) - v(vcm))*1e3
  let offset_code{$code}_mv = offset[$code]
  print offset_code{$code}_mv
  destroy
end

* worst magnitude; index 0 is unused and zero
let offset_worst_mv = vecmax(abs(offset))
print offset_worst_mv
.endc

.end
