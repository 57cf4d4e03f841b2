nippy_tune supply current at codes 1 to 15, input at vcm

.param code = 0
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* input at vcm through the 100 ohm source, output load
Vin src 0 dc {vcm_level}
Rsrc src in 100
Cload out 0 2p

Vpd pd_drive 0 dc 0

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
save i(vidd) i(vibias)

* The fallback of a failed operating point to a short transient is switched off, so a
* bias loop that does not solve stops the run instead of printing an unsettled current.
optran 1 1 1 0 10u 0

foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op

  * vdd pin plus ibias pin
  let idd_code{$code}_ua = (i(vidd) + i(vibias))*1e6
  print idd_code{$code}_ua
  destroy
end
.endc

.end
