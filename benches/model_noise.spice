Conveyor output noise for the model, code 15, Z currents into vcm

.param code = 15
* a run of this deck on its own keeps the estimate from before the section was drawn
.param x_wire = 10f
.include $ROOT/cells/nippy_tune.spice
.include $ROOT/benches/fixture.spice
.option num_threads=1
* KLU gives wrong .noise results, so this bench keeps the Sparse solver
.option sparse

XBIAS ibias pd vcm vcm vcm vbtail gp vbq vbcn vbcp holdb pdb vdd 0 bias
XC y1 vcm x x gn zp zn vcm code0 code1 code2 code3 code0 code1 code2 code3 vbtail gp vbq vbcn vbcp holdb pd pdb vdd 0 dvcc
XCC gn 0 gate_line_cap
XR x vcm 0 x_resistor
* the X node's wiring, which the model bench sets from the section's extraction
Cwx x 0 {x_wire}

* Y1 at vcm through the analysis's input source
Vy y1 vcm dc 0 ac 1

* Z currents read as voltages
Vzp zp vcm dc 0
Vzn zn vcm dc 0
Hzp zp_sense 0 Vzp 1
Hzn zn_sense 0 Vzn 1
Vpd pd_drive 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 10u 0

* 1 A/sqrt(Hz) reads as 1 V/sqrt(Hz)
noise v(zp_sense) vy dec 20 100 1.5meg
setplot noise1
wrdata model_noise_zp.txt onoise_spectrum
setplot noise2
let zp_total_a = onoise_total
print zp_total_a
noise v(zn_sense) vy dec 20 100 1.5meg
setplot noise3
wrdata model_noise_zn.txt onoise_spectrum
setplot noise4
let zn_total_a = onoise_total
print zn_total_a
.endc

.end
