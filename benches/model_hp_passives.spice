High-pass passives for the model: Cs, C2 with rc, the R0 pair at codes 1 and 15

.param code = 1
.include $ROOT/cells/nippy_tune_hp.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1

* each branch at vcm with 1 V of AC, Cs with its out side held at vcm
Vcs cs_in 0 dc {vcm_level} ac 1
Vcso cs_out 0 dc {vcm_level}
XCS cs_in cs_out 0 series_cs
Vc2 c2 0 dc {vcm_level} ac 1
XI c2 0 hp_integrator
Vr0 r0 0 dc {vcm_level} ac 1
XR0A r0 r0_vcm code0 code1 code2 code3 vdd 0 r0_bank
XR0B r0 r0_vcm code0 code1 code2 code3 vdd 0 r0_bank

* The banks return to a vcm of their own, because the model places the fixture's 50 ohm on vcm
* apart from R0.
Vr0vcm r0_vcm 0 dc {vcm_level}

Vpd pd_drive 0 dc 0

.control
set num_threads=1
save i(vcs) i(vcso) i(vc2) i(vr0)
optran 1 1 1 0 10u 0

* capacitance at 1 kHz, series resistance at 1.5 MHz
* The bottom plate is what in draws beyond the current that Cs passes to out. The nfet gates'
* own channel resistance is part of rc's.
ac lin 1 1k 1k
let cs_f = imag(i(vcso))/(2*pi*1e3)
let cs_bottom_f = -imag(i(vcs))/(2*pi*1e3) - cs_f
let c2_f = -imag(i(vc2))/(2*pi*1e3)
let r0_code1_ohm = -1/real(i(vr0))
print cs_f cs_bottom_f c2_f r0_code1_ohm
destroy
ac lin 1 1.5meg 1.5meg
let rc_ohm = real(-1/i(vc2))
print rc_ohm
destroy

alter vcode dc = 15
ac lin 1 1k 1k
let r0_code15_ohm = -1/real(i(vr0))
print r0_code15_ohm
destroy

* the banks' own capacitance, which loads out beside Cs
ac lin 1 1.5meg 1.5meg
let r0_code15_f = -imag(i(vr0))/(2*pi*1.5e6)
print r0_code15_f
.endc

.end
