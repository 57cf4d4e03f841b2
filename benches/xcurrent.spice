nippy_tune conveyor 2 output halves against the input, 600 mVpp at 20 kHz and at DC, code 4

.param code = 4
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* 300 mV sine around vcm through the 100 ohm source, output load
Vin src 0 dc {vcm_level} sin({vcm_level} 0.3 20k)
Rsrc src in 100
Cload out 0 2p

Vpd pd_drive 0 dc 0

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
* one unit of each half; the output pair is two of them
save v(xdut.x2) @m.xdut.xl.xc2.xout.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xl.xc2.xout.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]

* 20 kHz, the last period after two to settle
tran 50n 150u 100u 50n
let in_n = @m.xdut.xl.xc2.xout.xmn1.msky130_fd_pr__nfet_01v8[id]*1e6
let in_p = @m.xdut.xl.xc2.xout.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let ix = 2*(in_p - in_n)
let tone_n_min_ua = vecmin(in_n)
let tone_n_max_ua = vecmax(in_n)
let tone_p_min_ua = vecmin(in_p)
let tone_p_max_ua = vecmax(in_p)
let tone_x_min_ua = vecmin(ix)
let tone_x_max_ua = vecmax(ix)
print tone_n_min_ua tone_n_max_ua tone_p_min_ua tone_p_max_ua tone_x_min_ua tone_x_max_ua
set wr_singlescale
set wr_vecnames
wrdata xcurrent_tone.txt v(xdut.x2) in_n in_p

* DC: the PMOS half sits at its bias, the NMOS half carries the signal
* vcm_level, read from the fixture's source, since a .param is not visible here
let vcm_v = @vcm[dc]
let sweep_low = vcm_v - 0.3
let sweep_high = vcm_v + 0.3
dc vin $&sweep_low $&sweep_high 0.01
let dc_n = @m.xdut.xl.xc2.xout.xmn1.msky130_fd_pr__nfet_01v8[id]*1e6
let dc_p = @m.xdut.xl.xc2.xout.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let dc_n_min_ua = vecmin(dc_n)
let dc_n_max_ua = vecmax(dc_n)
let dc_p_min_ua = vecmin(dc_p)
let dc_p_max_ua = vecmax(dc_p)
print dc_n_min_ua dc_n_max_ua dc_p_min_ua dc_p_max_ua
wrdata xcurrent_dc.txt v(xdut.x2) dc_n dc_p
.endc

.end
