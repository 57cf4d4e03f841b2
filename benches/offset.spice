nippy_tune output offset at codes 1 to 15, input at vcm

.include $ROOT/cells/nippy_tune.spice
.option num_threads=1
.csparam supply = {vdd}

* supplies and references
Vdd vdd 0 {vdd}
Vidd vdd vdd_dut 0
Vcm vcm 0 1.0

* input at vcm through the 100 ohm source, output load
Vin src 0 dc 1.0
Rsrc src in 100
Cload out 0 2p

* bias mirror, 10 uA into ibias
Iref ref 0 10u
XMref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout mirror ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vibias mirror ibias 0

* power-down low, code pins set in the loop below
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
save v(out) v(vcm)

* We take the operating point, because after a code step the pseudo-resistors take
* milliseconds to settle in a transient. Its fallback to a short transient is switched
* off, so an operating point that fails stops the run instead of passing unsettled.
optran 1 1 1 0 10u 0

let offset = vector(16)
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = supply*($code - 2*floor($code/2))
  let level1 = supply*(floor($code/2) - 2*floor($code/4))
  let level2 = supply*(floor($code/4) - 2*floor($code/8))
  let level3 = supply*floor($code/8)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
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
