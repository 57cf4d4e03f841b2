nippy_tune DC input range at code 4, input swept 400 mV either side of vcm

.param code = 4
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* swept input through the 100 ohm source, output load
Vin src 0 dc {vcm_level}
Rsrc src in 100
Cload out 0 2p

Vpd pd_drive 0 dc 0

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
save v(out) v(in)

* A DC sweep, because a ramp is quasi-static only against the pseudo-resistors, which are
* far slower when cold. Each point needs gmin stepping on these cells. The fallback to a
* short transient is switched off, so a point that fails stops the run.
optran 1 1 1 0 10u 0
* vcm_level, read from the fixture's source, since a .param is not visible here
let vcm_v = @vcm[dc]
let sweep_low = vcm_v - 0.4
let sweep_high = vcm_v + 0.4
dc vin $&sweep_low $&sweep_high 2m

* gain from the in pin, so the 100 ohm source's share is left out
let gain = deriv(v(out))/deriv(v(in))
meas dc gain_vcm find gain at=vcm_v

* Without a gain at vcm there is nothing to hold to 1%, so the run stops.
if abs(gain_vcm) < 0.5
  echo "Error: out does not follow in, gain $&gain_vcm at vcm"
  quit 1
end
let change = abs(gain/gain_vcm - 1)

* the range ends where the gain has moved 1% from its value at vcm, read on the in pin
meas dc upper find v(in) when change=0.01 cross=1 from=vcm_v
meas dc lower find v(in) when change=0.01 cross=last to=vcm_v
let range_above_mv = (upper - vcm_v)*1e3
let range_below_mv = (vcm_v - lower)*1e3
print gain_vcm range_above_mv range_below_mv
.endc

.end
