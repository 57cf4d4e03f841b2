X-loop stability of both conveyors, opened in place at codes 1 and 15
.option num_threads=1
* solver: straight to gmin stepping, since plain Newton iteration from the initial guess never
* converges here; this only shortens the run
.option noopiter
.include $ROOT/cells/nippy_tune.spice
.param code = 1
.include $ROOT/benches/fixture.spice

* The loop is opened between each conveyor's x and its sense xs, with Middlebrook's
* voltage and current injection. The four copies are identical but for which probe is
* driven, so both injections of both loops come out of one AC run.
.subckt filter_copy vdd pd code0 code1 code2 code3 vac1=0 iac1=0 vac2=0 iac2=0
Vin src 0 {vcm_level}

* each copy has its own vcm source, since copies that shared one would couple through its
* resistance and break the injection
Vcm vcm_source 0 {vcm_level}
Rvcm vcm_source vcm 50
Rs src in 100
Cl out 0 2p

* each copy has its own 10 uA from the tile's mirror
XIB ibias vdd tile_ibias

* the drawn core, whose X links are left open at its ports
XCORE vdd 0 in out vcm ibias pd code0 code1 code2 code3 x1 x1s x2 x2s nippy_tune_core

* probes
Vi1 x1s x1 dc 0 ac {vac1}
Ii1 0 x1 dc 0 ac {iac1}
Vi2 x2s x2 dc 0 ac {vac2}
Ii2 0 x2 dc 0 ac {iac2}
.ends filter_copy

* the fixture's ibias and vcm pins are left open, since each copy has its own
Vpd pd_drive 0 dc 0

XV1 vdd pd code0 code1 code2 code3 filter_copy vac1=1
XI1 vdd pd code0 code1 code2 code3 filter_copy iac1=1
XV2 vdd pd code0 code1 code2 code3 filter_copy vac2=1
XI2 vdd pd code0 code1 code2 code3 filter_copy iac2=1

.control
save v(xv1.x1) v(xv1.x1s) i(v.xi1.vi1) v(xv2.x2) v(xv2.x2s) i(v.xi2.vi2)
foreach k 1 15
  alter vcode dc = $k
  ac dec 20 100k 1g

  * loop gain T = (Tv Ti - 1) / (Tv + Ti + 2)
  let tv1 = -v(xv1.x1)/v(xv1.x1s)
  let ti1 = -(1 + i(v.xi1.vi1))/i(v.xi1.vi1)
  let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
  let tv2 = -v(xv2.x2)/v(xv2.x2s)
  let ti2 = -(1 + i(v.xi2.vi2))/i(v.xi2.vi2)
  let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
  let t1db = db(t1)
  let t2db = db(t2)
  let t1ph = 180/pi*cph(t1)
  let t2ph = 180/pi*cph(t2)
  meas ac fu1 when t1db=0 fall=1
  meas ac ph1 find t1ph at=fu1
  meas ac fu2 when t2db=0 fall=1
  meas ac ph2 find t2ph at=fu2
  let pm1 = ph1 - 180 - 360*floor(ph1/360)
  let pm2 = ph2 - 180 - 360*floor(ph2/360)
  echo loop code $k conveyor1 fu $&fu1 pm $&pm1 conveyor2 fu $&fu2 pm $&pm2

  * worse of the two loops; each code prints its own line and the row takes every one
  let pm_deg = (pm1 + pm2 - abs(pm1 - pm2))/2
  print pm_deg
end
.endc
.end
