nippy_tune wake and park at codes 1 to 15, input at vcm + level

.param code = 1
.param level = 0.2
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* input through the 100 ohm source, output load
Vin src 0 dc {vcm_level + level}
Rsrc src in 100
Cload out 0 2p

* parked, pd low from 20 us to 120 us, parked again
* dc 0 is the active state that each operating point below solves for
Vpd pd_drive 0 dc 0 pwl(0 {vdd} 20u {vdd} 20.002u 0 120u 0 120.002u {vdd})

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
save v(out)

* A failed operating point must stop the run rather than fall back to a short transient.
optran 1 1 1 0 10u 0

* vcm_level, read from the fixture's source, since a .param is not visible here
let vcm_v = @vcm[dc]

foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset

  * settled value, the active operating point as in the wake bench
  op
  let out_op = v(out)
  set out_op_value = $&out_op
  destroy

  * Each result comes from this run's own vectors, so a transient that stops early
  * reads as unsettled and unparked instead of reusing the last code's figures.
  tran 50n 160u 0 50n
  let settled = $out_op_value
  let error = abs(v(out) - settled)
  let step_v = abs(settled - vcm_v)
  let active = (time gt 20u)*(time le 120u)
  let active_end = vecmax(time*active)
  let active_whole = active_end gt 119.9u

  * pd falling: last sample outside each band
  let outside = vecmax(time*active*(error gt 2m))
  let wake_2mv_settled = (outside lt active_end)*active_whole
  let wake_2mv = (outside - 20u)*1e6
  let wake_2mv = wake_2mv_settled*wake_2mv*(wake_2mv gt 0) + (1 - wake_2mv_settled)*100
  let outside = vecmax(time*active*(error gt 1m*step_v))
  let wake_tenth_settled = (outside lt active_end)*active_whole
  let wake_tenth = (outside - 20u)*1e6
  let wake_tenth = wake_tenth_settled*wake_tenth*(wake_tenth gt 0) + (1 - wake_tenth_settled)*100
  let wake_at40 = vecmax(error*(time ge 60u)*active)*1e3
  let wake_at100 = vecmax(error*(time eq active_end))*1e3

  * pd rising: last sample more than 2 mV from vcm
  let run_end = vecmax(time)
  let outside = vecmax(time*(time gt 120u)*(abs(v(out) - vcm_v) gt 2m))
  let park_parked = (outside lt run_end)*(run_end gt 159.9u)
  let park = (outside - 120u)*1e6
  let park = park_parked*park*(park gt 0) + (1 - park_parked)*40

  echo wake_code{$code}_out_v = $&settled
  echo wake_code{$code}_2mv_us = $&wake_2mv
  echo wake_code{$code}_2mv_settled = $&wake_2mv_settled
  echo wake_code{$code}_tenth_pct_us = $&wake_tenth
  echo wake_code{$code}_tenth_pct_settled = $&wake_tenth_settled
  echo wake_code{$code}_at40_mv = $&wake_at40
  echo wake_code{$code}_at100_mv = $&wake_at100
  echo park_code{$code}_us = $&park
  echo park_code{$code}_parked = $&park_parked

  * waveforms of the slowest and fastest codes
  if $code = 1
    wrdata wave_code1.txt v(out)
  end
  if $code = 15
    wrdata wave_code15.txt v(out)
  end
  destroy
end
.endc

.end
