nippy_tune cutoff and peaking over codes 1 to 15

.include $ROOT/cells/nippy_tune.spice
.option num_threads=1
.csparam supply = {vdd}

* supplies and references
Vdd vdd 0 {vdd}
Vidd vdd vdd_dut 0
Vcm vcm 0 1.0

* input through the 100 ohm source, output load
Vin src 0 dc 1.0 ac 1
Rsrc src in 100
Cload out 0 2p

* bias mirror, 10 uA into ibias
Iref ref 0 10u
XMref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout mirror ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vibias mirror ibias 0

* power-down and code pins
Vpd pd_drive 0 dc 0
Rpd pd_drive pd 1k
Vcode0 code0_drive 0 dc 0
Rcode0 code0_drive code0 1k
Vcode1 code1_drive 0 dc 0
Rcode1 code1_drive code1 1k
Vcode2 code2_drive 0 dc 0
Rcode2 code2_drive code2 1k
Vcode3 code3_drive 0 dc 0
Rcode3 code3_drive code3 1k

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
save v(out) v(src)

* f0 is where out/src falls 3 dB below its gain at the lowest sweep frequency
let f0 = vector(16)
let peaking = vector(16)
let code = 1
while code <= 15
  let level0 = supply*(code - 2*floor(code/2))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level3 = supply*floor(code/8)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  ac dec 50 1k 30meg
  let gain = db(v(out)/v(src))
  let gain = gain - gain[0]
  meas ac f3db when gain=-3
  let f0[code] = f3db
  let peaking[code] = vecmax(gain)
  let f0_khz = f3db/1e3
  let peak_db = peaking[code]
  echo "code $&code f0 $&f0_khz kHz peaking $&peak_db dB"
  destroy
  let code = code + 1
end

* figures
let ratio = vector(4)
let ratio[0] = abs(f0[2]/(2*f0[1]) - 1)
let ratio[1] = abs(f0[4]/(4*f0[1]) - 1)
let ratio[2] = abs(f0[8]/(8*f0[1]) - 1)
let ratio[3] = abs(f0[15]/(15*f0[1]) - 1)
let f0_code1_khz = f0[1]/1e3
let f0_code4_khz = f0[4]/1e3
let f0_code8_khz = f0[8]/1e3
let f0_code15_khz = f0[15]/1e3
let ratio_error_pct = 100*vecmax(ratio)
let peaking_db = vecmax(peaking)
print f0_code1_khz f0_code4_khz f0_code8_khz f0_code15_khz
print ratio_error_pct peaking_db
.endc

.end
