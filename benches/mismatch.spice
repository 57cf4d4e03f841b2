nippy_tune code ratio and peaking, one mismatch sample

.param code = 0
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1
* solver: straight to gmin stepping, since plain Newton iteration from the initial guess never
* converges here; this only shortens the run
.option noopiter

* input through the 100 ohm source, output load
Vin src 0 dc {vcm_level} ac 1
Rsrc src in 100
Cload out 0 2p

Vpd pd_drive 0 dc 0

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
save v(out) v(src)

* f0 is where out/src falls 3 dB below its gain at the lowest sweep frequency
let f0 = vector(16)
let peaking = vector(16)
let n = 1
while n <= 15
  alter vcode dc = $&n
  ac dec 50 1k 30meg
  let gain = db(v(out)/v(src))
  let gain = gain - gain[0]
  meas ac f3db when gain=-3
  let f0[n] = f3db
  let peaking[n] = vecmax(gain)
  destroy
  let n = n + 1
end

* figures
let ratio = vector(4)
let ratio[0] = abs(f0[2]/(2*f0[1]) - 1)
let ratio[1] = abs(f0[4]/(4*f0[1]) - 1)
let ratio[2] = abs(f0[8]/(8*f0[1]) - 1)
let ratio[3] = abs(f0[15]/(15*f0[1]) - 1)
let ratio_error_pct = 100*vecmax(ratio)
let peaking_db = vecmax(peaking)
let pass = (vecmax(ratio) le 0.05)*(peaking_db le 1)
print pass ratio_error_pct peaking_db
.endc

.end
