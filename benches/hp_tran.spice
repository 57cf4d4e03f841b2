nippy_tune_hp gain and distortion, 300 mVpp at 2 MHz, code 4

.param code = 4
.include $ROOT/cells/nippy_tune_hp.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1
.param tone = 0.15

* sine of amplitude tone, 150 mV by default, around vcm through the 100 ohm source, output load
Vin src 0 dc {vcm_level} sin({vcm_level} {tone} 2meg)
Rsrc src in 100
Cload out 0 2p

Vpd pd_drive 0 dc 0

xdut vdd_dut 0 in out vcm ibias pd code0 code1 code2 code3 nippy_tune_hp

.control
set num_threads=1
save v(out) v(src)

* twenty periods to settle, about seven time constants of the code-4 section, then four
* periods for benches/thd.py
* A 4 ns step, 125 points a period, reads the gain of a 1 ns one within 0.001 dB and the
* THD within 0.3 dB at ss_cold_rclow, in a quarter of the time.
tran 4n 12u 10u 4n
linearize v(out) v(src)

* a bare file name lands in the run folder, which thd.py reads as $SIGNOFF_DIR
set wr_singlescale
set wr_vecnames
wrdata tran_wave.txt v(out) v(src)
.endc

.end
