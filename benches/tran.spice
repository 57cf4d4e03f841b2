nippy_tune gain and distortion, 300 mVpp at 20 kHz, code 4

.param code = 4
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1
.param tone = 0.15

* sine of amplitude tone, 150 mV by default, around vcm through the 100 ohm source, output load
Vin src 0 dc {vcm_level} sin({vcm_level} {tone} 20k)
Rsrc src in 100
Cload out 0 2p

Vpd pd_drive 0 dc 0

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune

.control
set num_threads=1
save v(out) v(src)

* two periods to settle, then four periods for benches/thd.py
* A 100 ns step reads the gain and THD of a 20 ns one within 0.02 dB at both slow and cold
* corners, in about a quarter of the time.
tran 100n 300u 100u 100n
linearize v(out) v(src)

* a bare file name lands in the run folder, which thd.py reads as $SIGNOFF_DIR
set wr_singlescale
set wr_vecnames
wrdata tran_wave.txt v(out) v(src)
.endc

.end
