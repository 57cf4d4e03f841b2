* nippy-tune, second-order Butterworth low-pass
.include nippy_tune_core.spice
.subckt nippy_tune vdd vss in out vcm ibias pd code0 code1 code2 code3
XCORE vdd vss in out vcm ibias pd code0 code1 code2 code3 x1 x1 x2 x2 nippy_tune_core
.ends nippy_tune
