nippy_tune gain and distortion, 300 mVpp at 20 kHz, code 4

.include $ROOT/cells/nippy_tune.spice
.option num_threads=1
.param tone = 0.15

* supplies and references
Vdd vdd 0 {vdd}
Vidd vdd vdd_dut 0
Vcm vcm 0 1.0

* sine of amplitude tone, 150 mV by default, around vcm through the 100 ohm source, output load
Vin src 0 dc 1.0 sin(1.0 {tone} 20k)
Rsrc src in 100
Cload out 0 2p

* bias mirror, 10 uA into ibias
Iref ref 0 10u
XMref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout mirror ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vibias mirror ibias 0

* power-down low, code 4
Vpd pd_drive 0 dc 0
Rpd pd_drive pd 1k
Vcode0 code0_drive 0 dc 0
Rcode0 code0_drive code0 1k
Vcode1 code1_drive 0 dc 0
Rcode1 code1_drive code1 1k
Vcode2 code2_drive 0 dc {vdd}
Rcode2 code2_drive code2 1k
Vcode3 code3_drive 0 dc 0
Rcode3 code3_drive code3 1k

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
save v(out) v(src)

* two periods to settle, then four periods for benches/thd.py
tran 20n 300u 100u 20n
linearize v(out) v(src)

* a bare file name lands in the run folder, which thd.py reads as $SIGNOFF_DIR
set wr_singlescale
set wr_vecnames
wrdata tran_wave.txt v(out) v(src)
.endc

.end
