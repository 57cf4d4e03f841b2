nippy_tune pins: vcm and ibias currents, output impedance, code and pd thresholds

.param code = 15
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* input at vcm through the 100 ohm source, then 300 mVpp at the code-15 cutoff from 40 us
Vin src 0 dc {vcm_level} ac 0 sin({vcm_level} 0.15 1.5meg 40u)
Rsrc src in 100
Cload out 0 2p

* 1 uA into out for the output impedance, AC only
Iout 0 out dc 0 ac 1u

Vpd pd_drive 0 dc 0

* code0 reaches its pin through a series source, which the threshold sweep steps
Vcode0 code0_pin code0 dc 0

xdut vdd_dut 0 in out vcm ibias pd code0_pin code1 code2 code3 nippy_tune

.control
set num_threads=1
* The conveyors are the extracted netlist, whose nets carry the schematic's hierarchical
* names joined by underscores.
save v(vdd) v(out) v(ibias) i(vcm) i(vibias) i(vin) v(pd) v(code0_pin)
save v(xdut.pdb) v(xdut.xr0.cb0)
save v(xdut.xl.xc1.xsum_xsp0_codeb) v(xdut.xl.xc2.xsum_xsp0_codeb) v(xdut.xl.xc2.xsum_xsn0_codeb)

* vcm and ibias pins at code 15
* A failed operating point falls back to a transient, so the DC figures are taken from the
* settled stretch before the tone starts.
tran 10n 60u 0 10n
let supply = v(vdd)[0]
set supply_value = $&supply

* current from the tile into the vcm pin
let ivcm = -i(vcm)
meas tran vcm_settled avg ivcm from=25u to=40u
let vcm_dc_ua = vcm_settled*1e6

* current from the source into the in pin
let iin = -i(vin)
meas tran in_settled avg iin from=25u to=40u
let in_dc_ua = in_settled*1e6

* fundamental of the vcm current over the last 15 periods of the tone, peak
let phase = 2*pi*1.5e6*(time - 40u)
let ivcm_sin = ivcm*sin(phase)
let ivcm_cos = ivcm*cos(phase)
meas tran vcm_s integ ivcm_sin from=50u to=60u
meas tran vcm_c integ ivcm_cos from=50u to=60u
let vcm_ac_ua = 2*sqrt(vcm_s^2 + vcm_c^2)/10u*1e6

* ibias pin, and what is left of vdd for the tile's mirror
meas tran ibias_settled avg v(ibias) from=25u to=40u
meas tran ibias_current avg i(vibias) from=25u to=40u
let ibias_v = ibias_settled
let ibias_headroom_v = supply - ibias_settled
let ibias_ua = ibias_current*1e6
print vcm_dc_ua vcm_ac_ua in_dc_ua ibias_v ibias_headroom_v ibias_ua

* output impedance at codes 1 and 15, input source at AC 0
* From here a failed operating point stops the run instead of passing unsettled.
optran 1 1 1 0 10u 0
foreach code 1 15
  alterparam code = $code
  reset
  ac dec 50 1k 10meg
  let zout = mag(v(out))/1u
  meas ac zout_code{$code}_1k_ohm find zout at=1k
  meas ac zout_code{$code}_cutoff_ohm find zout at={$code*100e3}
  meas ac zout_code{$code}_10meg_ohm find zout at=10meg
  destroy
end

* code0 swept with code1 to code3 high, so the code steps from 14 to 15 and never reaches 0
* Every point of a DC sweep of the whole macro needs gmin stepping, over a second each, so a
* coarse sweep finds the R0 bank's crossing and a fine one around it gives the thresholds.
alterparam code = 14
reset
dc vcode0 0 $supply_value 50m
let r0_cross = v(xdut.xr0.cb0) - 0.5*v(vdd)
meas dc code0_coarse_v find v(code0_pin) when r0_cross=0
let low = code0_coarse_v - 50m
let high = code0_coarse_v + 50m
set low_value = $&low
set high_value = $&high
destroy
dc vcode0 $low_value $high_value 2m
let r0_cross = v(xdut.xr0.cb0) - 0.5*v(vdd)
let conveyor1_cross = v(xdut.xl.xc1.xsum_xsp0_codeb) - 0.5*v(vdd)
let conveyor2_cross = v(xdut.xl.xc2.xsum_xsp0_codeb) - 0.5*v(vdd)
let conveyor2_zn_cross = v(xdut.xl.xc2.xsum_xsn0_codeb) - 0.5*v(vdd)
meas dc code0_r0_threshold_v find v(code0_pin) when r0_cross=0
meas dc code0_conveyor1_threshold_v find v(code0_pin) when conveyor1_cross=0
meas dc code0_conveyor2_threshold_v find v(code0_pin) when conveyor2_cross=0
meas dc code0_conveyor2_zn_threshold_v find v(code0_pin) when conveyor2_zn_cross=0
destroy

* pd swept at code 15, coarse then fine as above
alterparam code = 15
reset
dc vpd 0 $supply_value 50m
let pd_cross = v(xdut.pdb) - 0.5*v(vdd)
meas dc pd_coarse_v find v(pd) when pd_cross=0
let low = pd_coarse_v - 50m
let high = pd_coarse_v + 50m
set low_value = $&low
set high_value = $&high
destroy
dc vpd $low_value $high_value 2m
let pd_cross = v(xdut.pdb) - 0.5*v(vdd)
meas dc pd_threshold_v find v(pd) when pd_cross=0
.endc

.end
