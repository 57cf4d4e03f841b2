X-loop stability of one conveyor, loaded as conveyor 2 in the filter, codes 1 and 15
.option num_threads=1
* solver: straight to gmin stepping, since plain Newton iteration from the initial guess never
* converges here; this only shortens the run
.option noopiter
* bias, R0 bank and the ladder's passives from their schematics; the conveyor itself is the listed cell
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/wire_estimates.spice
.param code = 1
.include $ROOT/benches/fixture.spice

* Both copies are the same conveyor, one with Middlebrook's voltage injection and one with
* the current injection, so both come out of one AC run.
.subckt conveyor_copy vdd pd code0 code1 code2 code3 vac=0 iac=0
* each copy has its own vcm source, since copies that shared one would couple through its
* resistance and break the injection
Vcm vcm_source 0 {vcm_level}
Rvcm vcm_source vcm 50

* each copy has its own 10 uA from the tile's mirror
XIB ibias vdd tile_ibias
XBIAS ibias pd vcm n2 vcm vbtail gp vbq vbcn vbcp holdb pdb vdd 0 bias
XBW vbtail gp 0 bias_wires

* y1 = c2 and y2 = vcm, held at vcm; X resistor and gate-line capacitor as in the filter
XC y1 vcm x xs gn n2 n1 vcm code0 code1 code2 code3 code0 code1 code2 code3 vbtail gp vbq vbcn vbcp holdb pd pdb vdd 0 dvcc
Vy y1 vcm 0
XRX x vcm 0 x_resistor
XCC gn 0 gate_line_cap

* Z- into the source side, Z+ into the output with C0, the load and the R0 bank
Vin src 0 {vcm_level}
Rs src n1 100
XC0 n2 0 shunt_c0
Cl n2 0 2p
XR0 n2 vcm code0 code1 code2 code3 vdd 0 r0_bank
XRW n2 0 r0_bank_wires

* probes
Vi xs x dc 0 ac {vac}
Ii 0 x dc 0 ac {iac}
.ends conveyor_copy

* the fixture's ibias and vcm pins are left open, since each copy has its own
Vpd pd_drive 0 dc 0

XV vdd pd code0 code1 code2 code3 conveyor_copy vac=1
XI vdd pd code0 code1 code2 code3 conveyor_copy iac=1

.control
save v(xv.x) v(xv.xs) i(v.xi.vi)
foreach k 1 15
  alter vcode dc = $k
  ac dec 20 100k 1g

  * loop gain T = (Tv Ti - 1) / (Tv + Ti + 2)
  let tv = -v(xv.x)/v(xv.xs)
  let ti = -(1 + i(v.xi.vi))/i(v.xi.vi)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0 fall=1
  meas ac ph find tph at=fu
  let pm_deg = ph - 180 - 360*floor(ph/360)
  echo loop code $k fu $&fu pm $&pm_deg
  print pm_deg
end
.endc
.end
