Ladder passives for the model: C2 with rc, C0, the R0 bank at codes 1 and 15

.param code = 1
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* each branch at vcm with 1 V of AC
Vc2 c2 0 dc {vcm_level} ac 1
XI c2 0 integrator
Vc0 out 0 dc {vcm_level} ac 1
XC0 out 0 shunt_c0
Vr0 r0 0 dc {vcm_level} ac 1
XR0 r0 r0_vcm code0 code1 code2 code3 vdd 0 r0_bank
* The bank returns to a vcm of its own, because the model places the fixture's 50 ohm on vcm
* apart from R0.
Vr0vcm r0_vcm 0 dc {vcm_level}

Vpd pd_drive 0 dc 0

.control
set num_threads=1
save i(vc2) i(vc0) i(vr0)
optran 1 1 1 0 10u 0

* capacitance at 1 kHz, series resistance at 1.5 MHz
* The nfet gates' own channel resistance is part of each branch's, and of rc's in C2.
ac lin 1 1k 1k
let c2_f = -imag(i(vc2))/(2*pi*1e3)
let c0_f = -imag(i(vc0))/(2*pi*1e3)
let r0_code1_ohm = -1/real(i(vr0))
print c2_f c0_f r0_code1_ohm
destroy
ac lin 1 1.5meg 1.5meg
let z2 = -1/i(vc2)
let z0 = -1/i(vc0)
let rc_ohm = real(z2)
let r_c0_ohm = real(z0)
print rc_ohm r_c0_ohm
destroy

alter vcode dc = 15
ac lin 1 1k 1k
let r0_code15_ohm = -1/real(i(vr0))
print r0_code15_ohm
destroy

* the bank's own capacitance, which loads out beside C0
ac lin 1 1.5meg 1.5meg
let r0_code15_f = -imag(i(vr0))/(2*pi*1.5e6)
print r0_code15_f
.endc

.end
