nippy_tune step response at codes 1, 4 and 15, 100 mV above vcm

.param code = 0
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* input steps from vcm to 100 mV above it at 1 us, 10 ns edge, through the 100 ohm source
Vin src 0 dc {vcm_level} pwl(0 {vcm_level} 1u {vcm_level} 1.01u {vcm_level + 0.1})
Rsrc src in 100
Cload out 0 2p

Vpd pd_drive 0 dc 0

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
save v(out) v(src)
set wr_singlescale
set wr_vecnames

* The transient starts from the operating point with the fallback to a short transient
* switched off, so an operating point that fails stops the run instead of starting unsettled.
optran 1 1 1 0 10u 0

* vcm_level, read from the fixture's source, since a .param is not visible here
let vcm_v = @vcm[dc]
let step_v = vcm_v + 0.1

foreach code 1 4 15
  alterparam code = $code
  reset

  * settled output 100 mV above vcm, from its own operating point
  alter vin dc = $&step_v
  op
  let out_final = v(out)
  set final_value = $&out_final
  destroy
  alter vin dc = $&vcm_v

  * 15 periods of the nominal cutoff after the step, at least 1000 points a period
  let period = 1/(98e3*$code)
  let tstop = 1u + 15*period
  let tmax = period/1000
  tran $&tmax $&tstop 0 $&tmax

  let initial = v(out)[0]
  let final = $final_value
  let step = final - initial
  let level10 = initial + 0.1*step
  let level90 = initial + 0.9*step
  meas tran t10 when v(out)=level10 rise=1
  meas tran t90 when v(out)=level90 rise=1
  meas tran out_max max v(out) from=1u
  let outside = time*(abs(v(out) - final) gt 0.01*step)

  let overshoot_code{$code}_pct = 100*(out_max - final)/step
  let rise_code{$code}_us = (t90 - t10)*1e6
  let settle_code{$code}_us = (vecmax(outside) - 1u)*1e6
  print overshoot_code{$code}_pct rise_code{$code}_us settle_code{$code}_us

  * waveforms for doc/plots/step_plot.py
  wrdata step_code{$code}.txt v(out) v(src)
  destroy
end
.endc

.end
